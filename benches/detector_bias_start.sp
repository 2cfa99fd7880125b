Detector bias start-up: supply ramp then EN, EN on a settled supply, and a ramp with EN tied high
* first run: supply ramp in 5 us with EN low, EN at 15 us
.param ramp=1 tramp=5u ten=15u tied=0
vsup vdd 0 pwl(0 {vdd*(1-ramp)} {tramp} {vdd})
* the detector bias on its own supply, so its current reads apart
vsupd vddd 0 pwl(0 {vdd*(1-ramp)} {tramp} {vdd})
vlevel vdd_level 0 {vdd}
vref vrefs 0 0.6
rref vrefs vref 50
ven ens 0 pwl(0 {vdd*tied*(1-ramp)} {tramp} {vdd*tied} {ten} {vdd*tied} {ten+1n} {vdd})
ren ens en 50
cpad_en en 0 50f

* code 64, threshold leg off
vhi hi 0 {vdd}
rhi hi dhi 50

xbias vref en iref idac ref_ok vdd 0 bias
xdbias iref ref_ok en idet bias_ok vddd 0 detector_bias
videt idet idet_in 0
xdet rfin outp outn idet_in en vdd 0 detector
rterm rfin 0 50
xdac 0 0 0 0 0 0 dhi 0 0 outp outn idac en vdd 0 trim_dac
* next stage, the logic's reset input
cok bias_ok 0 3f

.options method=gear reltol=1e-4
.save i(videt) i(vsupd) v(vdd_level) v(bias_ok) v(xdbias.started) v(ref_ok)
.control
set num_threads=1
let start_faults = 0
let idet_settle_us = 0
let block_off_na = 0
let block_supply_ua = 0
let block_extra_ua = 0
let idet_final_ua = 0
let ramp_settle_us = 0
let run_index = 1
let t_end = 45e-6
let t_enable = 15e-6

* one run per case, each counting its own faults
while run_index le 3
  * settled supply from the operating point, EN at 2 us
  if run_index eq 2
    alterparam ramp=0
    alterparam ten=2u
    reset
    let t_end = 32e-6
    let t_enable = 2e-6
  end
  * supply ramp in 20 us with EN tied to it
  if run_index eq 3
    alterparam ramp=1
    alterparam tramp=20u
    alterparam ten=20u
    alterparam tied=1
    reset
    let t_end = 50e-6
    let t_enable = 0
  end
  tran 10n $&t_end 0 50n
  let half = v(vdd_level)[0]/2
  let n = length(v(bias_ok))
  let idet = i(videt)
  let idet_final = idet[n-1]

  * rising edges of BIAS_OK and STARTED
  let ok_high = v(bias_ok) gt half
  let ok_steps = ok_high[1,n-1] - ok_high[0,n-2]
  let ok_flags = ok_steps gt 0.5
  let ok_rises = floor(mean(ok_flags)*length(ok_flags) + 0.5)
  * STARTED is held high while EN is low, so only its rises after EN count
  let st_high = v(xdbias.started) gt half
  let st_steps = st_high[1,n-1] - st_high[0,n-2]
  let after_en = time[1,n-1] gt t_enable
  let st_flags = (st_steps gt 0.5)*after_en
  let started_rises = floor(mean(st_flags)*length(st_flags) + 0.5)

  * core started: the output current reaches a tenth of its final value before BIAS_OK
  let tenth = idet_final/10
  meas tran t_core when idet=tenth rise=1
  meas tran t_ok when v(bias_ok)=half rise=1
  let early = t_ok lt t_core
  let dead = (idet_final lt 0.25e-6) + (st_high[n-1] lt 0.5) + (ok_high[n-1] lt 0.5)
  let faults = abs(ok_rises - 1) + abs(started_rises - 1) + early + dead
  let start_faults = start_faults + faults

  * settle of the detector current to 0.5 % after BIAS_OK
  * In run 3 the supply still rises after BIAS_OK, so its settle is printed apart.
  let err = abs(idet/idet_final - 1)
  let late = (err gt 0.005)*time
  let settle = (vecmax(late) - t_ok)*1e6
  let settle = settle*(settle gt 0)
  if run_index lt 3
    let idet_settle_us = idet_settle_us + (settle - idet_settle_us)*(settle gt idet_settle_us)
  else
    let ramp_settle_us = settle
  end

  let ok_us = (t_ok - t_enable)*1e6
  let core_us = (t_core - t_enable)*1e6
  let idet_ua = idet_final*1e6
  let supply_ua = -i(vsupd)[n-1]*1e6
  echo "run $&run_index: faults $&faults, BIAS_OK rises $&ok_rises, STARTED rises $&started_rises"
  echo "run $&run_index: core at $&core_us us, BIAS_OK at $&ok_us us after EN, settle $&settle us after BIAS_OK"
  echo "run $&run_index: IDET $&idet_ua uA, block supply $&supply_ua uA"
  if run_index eq 2
    meas tran supply_off avg i(vsupd) from=0.5u to=1.9u
    let block_off_na = -supply_off*1e9
    let block_supply_ua = supply_ua
    let block_extra_ua = supply_ua - idet_ua
    let idet_final_ua = idet_ua
  end
  let run_index = run_index + 1
end

echo "start_faults = $&start_faults"
echo "idet_settle_us = $&idet_settle_us"
echo "ramp_settle_us = $&ramp_settle_us"
echo "idet_ua = $&idet_final_ua"
echo "block_supply_ua = $&block_supply_ua"
echo "block_extra_ua = $&block_extra_ua"
echo "block_off_na = $&block_off_na"
.endc
.end
