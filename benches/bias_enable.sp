BIAS_OK at enable after a supply ramp with EN low
* supply ramp with EN low, EN rising once the supply has settled
vsup vdd 0 pwl(0 0 5u {vdd})
vlevel vdd_level 0 {vdd}
vref vrefs 0 0.6
rref vrefs vref 50
ven ens 0 pwl(0 0 20u 0 20.001u {vdd})
ren ens en 50
cpad_en en 0 50f

* code 64, threshold leg off
vhi hi 0 {vdd}
rhi hi dhi 50

xbias vref en iref idac ref_ok vdd 0 bias
xdbias iref ref_ok en idet bias_ok vdd 0 detector_bias
xdet rfin outp outn idet en vdd 0 detector
rterm rfin 0 50
xdac 0 0 0 0 0 0 dhi 0 0 outp outn idac en vdd 0 trim_dac
rclk clk 0 50
xcmp outn outp clk cmp vdd 0 comparator
* next stage, the logic's reset input
cok bias_ok 0 3f

.options method=gear reltol=1e-4
.save i(vsup) v(vdd_level) v(bias_ok) v(xbias.oka) v(xbias.okb) v(xbias.vr)
.control
set num_threads=1
tran 10n 35u 0 100n
let half = v(vdd_level)[0]/2
let t_en = 20u

* BIAS_OK rising edges
let above = v(bias_ok) gt half
let n = length(above)
let steps = above[1,n-1] - above[0,n-2]
let rise_flags = steps gt 0.5
* rounded, because the mean times the length leaves a residue of 1e-16 on some time grids
let bias_ok_rises = floor(mean(rise_flags)*length(rise_flags) + 0.5)

* reference current against half its settled value, as VR across RREF
let vr_final = v(xbias.vr)[n-1]
let vr_half = vr_final/2
meas tran t_iref when v(xbias.vr)=vr_half rise=1 from=20u
meas tran t_ok when v(bias_ok)=half rise=1
let early = t_ok lt t_iref
let enable_faults = abs(bias_ok_rises - 1) + early
let bias_ok_us = (t_ok - t_en)*1e6
let iref_half_us = (t_iref - t_en)*1e6
let vr_mv = vr_final*1e3
meas tran oka_before find v(xbias.oka) at=19.9u
meas tran okb_before find v(xbias.okb) at=19.9u
meas tran supply_off avg i(vsup) from=15u to=19.9u
let idd_off_na = -supply_off*1e9
echo "idd_off_na = $&idd_off_na"
echo "vr_mv = $&vr_mv"
echo "iref_half_us = $&iref_half_us"
echo "bias_ok_rises = $&bias_ok_rises"
echo "bias_ok_us = $&bias_ok_us"
echo "enable_faults = $&enable_faults"
.endc
.end
