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
Vclk clk_source 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
Rclk clk_source clk 50

* level 0
Vlvl lvl_source 0 0
Rlvl0 lvl_source lvl0 50
Rlvl1 lvl_source lvl1 50
Rlvl2 lvl_source lvl2 50
Rlvl3 lvl_source lvl3 50

* pad and wire capacitance of the bench's 50 ohm sources
Cpad_en en 0 50f
Cpad_clk clk 0 50f
Cpad_vref vref 0 50f
Cpad_lvl0 lvl0 0 50f
Cpad_lvl1 lvl1 0 50f
Cpad_lvl2 lvl2 0 50f
Cpad_lvl3 lvl3 0 50f
Cpad_rfin rfin 0 50f

Xchan rfin vref clk en lvl0 lvl1 lvl2 lvl3 done alarm vdd 0 diecal_channel

* next-stage loads
Xload_done done_load done vdd 0 sg13g2_inv_1
Xload_alarm alarm_load alarm vdd 0 sg13g2_inv_1

.control
set num_threads=1
let vdd_value = 0
let half = 0
save v(vdd_level) v(done) v(alarm) v(vdd) v(xchan.bias_ok)
+ v(xchan.trim0) v(xchan.trim1) v(xchan.trim2) v(xchan.trim3) v(xchan.trim4) v(xchan.trim5) v(xchan.trim6)
tran 20n 12u 0 50n
let vdd_value = v(vdd_level)[0]
let half = vdd_value/2
meas tran t_ok when v(xchan.bias_ok)=half rise=1
meas tran done_peak max v(done) from=0.5u to=t_ok
meas tran alarm_peak max v(alarm) from=0.5u to=t_ok
let t_check = t_ok - 50n
meas tran b0 find v(xchan.trim0) at=t_check
meas tran b1 find v(xchan.trim1) at=t_check
meas tran b2 find v(xchan.trim2) at=t_check
meas tran b3 find v(xchan.trim3) at=t_check
meas tran b4 find v(xchan.trim4) at=t_check
meas tran b5 find v(xchan.trim5) at=t_check
meas tran b6 find v(xchan.trim6) at=t_check
meas tran vdd_at_ok find v(vdd) at=t_ok
let code_before_ok = (b0 gt half) + 2*(b1 gt half) + 4*(b2 gt half) + 8*(b3 gt half) + 16*(b4 gt half) + 32*(b5 gt half) + 64*(b6 gt half)
let ramp_faults = (done_peak gt half) + (alarm_peak gt half) + (code_before_ok ne 64)
echo "code_before_ok = $&code_before_ok"
echo "ramp_ok_vdd = $&vdd_at_ok"
echo "ramp_faults = $&ramp_faults"
.endc
.end
