Diecal supply ramp with EN tied high
.include "$ROOT/circuits/diecal_afe.sp"
.include "$ROOT/circuits/diecal_channel.sp"
.include "$ROOT/build/rtl/diecal_ctrl.spice"
.options method=gear reltol=1e-4 rshunt=1e12 itl4=100

* supply ramp in 5 us
Vsupply vdd 0 pwl(0 0 5u {vdd})

* enable tied to the supply
Ven en_source vdd 0
Ren en_source en 50

* supply level for the control code, which sees no parameters
Vlevel vdd_level 0 {vdd}

* bench reference
Vvref vref_source 0 0.6
Rvref vref_source vref 50

* RF port terminated
Rrf rfin 0 50

* 1 MHz clock running through 50 ohm, 2 ns edges
* Its edges fall a quarter period away from the end of the ramp at 5 us: with a falling edge there
* too, ngspice 45 stopped the ff_cold run with "timestep too small" (the kit flip-flops' NaN).
Vclk clk_source 0 pulse(0 {vdd} 0.75u 2n 2n 498n 1u)
Rclk clk_source clk 50

* level 0
Vlvl lvl_source 0 0
Rlvl0 lvl_source lvl0 50
Rlvl1 lvl_source lvl1 50
Rlvl2 lvl_source lvl2 50
Rlvl3 lvl_source lvl3 50

* re-trim off, shortest period
Vretrim retrim_source 0 0
Rretrim retrim_source retrim 50
Rperiod0 retrim_source retrim_period0 50
Rperiod1 retrim_source retrim_period1 50

* pad and wire capacitance of the bench's 50 ohm sources
Cpad_en en 0 50f
Cpad_clk clk 0 50f
Cpad_vref vref 0 50f
Cpad_lvl0 lvl0 0 50f
Cpad_lvl1 lvl1 0 50f
Cpad_lvl2 lvl2 0 50f
Cpad_lvl3 lvl3 0 50f
Cpad_retrim retrim 0 50f
Cpad_period0 retrim_period0 0 50f
Cpad_period1 retrim_period1 0 50f
Cpad_rfin rfin 0 50f

Xchan rfin vref clk en retrim retrim_period0 retrim_period1 lvl0 lvl1 lvl2 lvl3 done alarm vdd 0
+ diecal_channel

* next-stage loads
Xload_done done_load done vdd 0 sg13g2_inv_1
Xload_alarm alarm_load alarm vdd 0 sg13g2_inv_1

.control
set num_threads=1
let vdd_value = 0
let half = 0
save v(vdd_level) v(done) v(alarm) v(vdd) v(xchan.bias_ok)
+ v(xchan.trim0) v(xchan.trim1) v(xchan.trim2) v(xchan.trim3) v(xchan.trim4) v(xchan.trim5) v(xchan.trim6)
* The row looks only at the points before BIAS_OK, which rises by 7.1 us at the latest (ss_hot), so
* the run stops once BIAS_OK has passed 0.9 V, above half of every corner's supply, rather than
* calibrating on through the rest of the 12 us.
stop when v(xchan.bias_ok) > 0.9
tran 20n 12u 0 50n
let vdd_value = v(vdd_level)[0]
let half = vdd_value/2
meas tran t_ok when v(xchan.bias_ok)=half rise=1
meas tran vdd_at_ok find v(vdd) at=t_ok

* every point before BIAS_OK
* DONE and ALARM are judged against the final supply from 0.5 us. The code is read against half
* the supply of the moment once the supply passes 0.5 V, because below about 0.37 V (tt) the
* flip-flops' outputs follow no logic level yet.
meas tran t_valid when v(vdd)=0.5 rise=1
let before = (time ge 0.5u) * (time lt t_ok)
let valid = (time ge t_valid) * (time lt t_ok)
let local = v(vdd)/2
let code = (v(xchan.trim0) gt local) + 2*(v(xchan.trim1) gt local) + 4*(v(xchan.trim2) gt local)
+ + 8*(v(xchan.trim3) gt local) + 16*(v(xchan.trim4) gt local) + 32*(v(xchan.trim5) gt local)
+ + 64*(v(xchan.trim6) gt local)
let done_points = mean(before * (v(done) gt half)) * length(time)
let alarm_points = mean(before * (v(alarm) gt half)) * length(time)
let code_points = mean(valid * (code ne 64)) * length(time)
let checked_points = mean(valid) * length(time)
* an empty interval counts as a fault, so the check can't pass without looking
let ramp_faults = (done_points gt 0.5) + (alarm_points gt 0.5) + (code_points gt 0.5) + (checked_points lt 10)
echo "checked_points = $&checked_points"
echo "done_points = $&done_points"
echo "alarm_points = $&alarm_points"
echo "code_points = $&code_points"
echo "ramp_ok_vdd = $&vdd_at_ok"
echo "ramp_faults = $&ramp_faults"
.endc
.end
