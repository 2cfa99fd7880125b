Bias start-up from EN with the supply up
* supply up, or ramped at 1 V/ms for the second run
.param ramp=0
vsup vdd 0 pwl(0 {vdd*(1-ramp)} 1.2m {vdd})
vref vrefs 0 0.6
rref vrefs vref 50
* EN rises at 1 us, or with the supply in the ramp run
ven ens 0 pwl(0 0 1u 0 {1.001u + ramp*1.199m} {vdd})
ren ens en 50

* code 64, threshold leg off
vhi hi 0 {vdd}
rhi hi dhi 50

xbias vref en iref idac ref_ok vdd 0 bias
xdbias iref ref_ok en idet bias_ok vdd 0 detector_bias
videt idet idet_in 0
xdet rfin outp outn idet_in en vdd 0 detector
rterm rfin 0 50
xdac 0 0 0 0 0 0 dhi 0 0 outp outn idac en vdd 0 trim_dac
* next stages, comparator held in reset and a standard-cell input on BIAS_OK
rclk clk 0 50
* own supply, so the figures below hold the two bias blocks, detector and DAC alone
vsupc vddc 0 {vdd}
xcmp outn outp clk cmp vddc 0 comparator
cok bias_ok 0 3f

.options method=gear reltol=1e-4
.save i(vsup) i(vsupc) v(vdd) v(bias_ok) v(outp) v(outn) v(xbias.vr) v(xbias.pg) i(videt)
.control
set num_threads=1
tran 5n 31u
let vsup = v(vdd)[0]
let okhalf = vsup/2
let idet = abs(i(videt))
let idet_final = idet[length(idet)-1]
let err = abs(idet/idet_final - 1)
meas tran t_idet when err=0.01 cross=last
meas tran t_ok when v(bias_ok)=okhalf rise=1
let bias_settle_us = (t_idet - 1e-6)*1e6
let bias_ok_us = (t_ok - 1e-6)*1e6
let idet_ua = idet_final*1e6
let vr_mv = v(xbias.vr)[length(idet)-1]*1e3
let outp_drop_mv = (vsup - v(outp)[length(idet)-1])*1e3
let outn_drop_mv = (vsup - v(outn)[length(idet)-1])*1e3
print bias_settle_us bias_ok_us
let idd_on = -i(vsup)[length(idet)-1]*1e6
meas tran idd_off avg i(vsup) from=0.5u to=0.99u
let idd_off_na = -idd_off*1e9
echo "settled: IDET $&idet_ua uA, VR $&vr_mv mV, OUTP drop $&outp_drop_mv mV, OUTN drop $&outn_drop_mv mV"
echo "supply: $&idd_on uA enabled, $&idd_off_na nA with EN low"
let icmp_first_na = -i(vsupc)[20]*1e9
let icmp_last_na = -i(vsupc)[length(idet)-1]*1e9
echo "comparator in reset: $&icmp_first_na nA at 0.1 us, $&icmp_last_na nA at the end"

* supply ramp with EN high
alterparam ramp=1
reset
tran 1u 1.3m
meas tran t_ramp_ok when v(bias_ok)=0.5 rise=1
meas tran bias_ok_vdd find v(vdd) at=t_ramp_ok
.endc
.end
