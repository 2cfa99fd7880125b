Diecal calibration from EN with the logic on transistors
.include "$ROOT/circuits/diecal_afe.sp"
.include "$ROOT/circuits/diecal_channel.sp"
.include "$ROOT/build/rtl/diecal_ctrl.spice"
.options method=gear reltol=1e-4 rshunt=1e12 itl4=100

* supply settled, then enable
Vsupply vdd 0 {vdd}
Ven en_source 0 pwl(0 0 1u 0 1.002u {vdd})
Ren en_source en 50

* supply level for the control code, which sees no parameters
Vlevel vdd_level 0 {vdd}

* bench reference
Vvref vref_source 0 0.6
Rvref vref_source vref 50

* RF port terminated, no sample during calibration
Rrf rfin 0 50

* 1 MHz clock through 50 ohm, 2 ns edges
Vclk clk_source 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
Rclk clk_source clk 50

* level 0 from a register on another clock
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
save v(en) v(done) v(alarm) v(vdd_level) v(xchan.bias_ok) v(xchan.search)
+ v(xchan.trim0) v(xchan.trim1) v(xchan.trim2) v(xchan.trim3) v(xchan.trim4) v(xchan.trim5) v(xchan.trim6)
tran 20n 30u 0 50n
let half = v(vdd_level)[0]/2
meas tran t_en when v(en)=half rise=1
meas tran t_ok when v(xchan.bias_ok)=half rise=1
meas tran t_done when v(done)=half rise=1
let t_end = 29.9u
meas tran b0 find v(xchan.trim0) at=t_end
meas tran b1 find v(xchan.trim1) at=t_end
meas tran b2 find v(xchan.trim2) at=t_end
meas tran b3 find v(xchan.trim3) at=t_end
meas tran b4 find v(xchan.trim4) at=t_end
meas tran b5 find v(xchan.trim5) at=t_end
meas tran b6 find v(xchan.trim6) at=t_end
let trim_code = (b0 gt half) + 2*(b1 gt half) + 4*(b2 gt half) + 8*(b3 gt half) + 16*(b4 gt half) + 32*(b5 gt half) + 64*(b6 gt half)
let bias_ok_us = (t_ok - t_en)/1u
let cal_cycles = (t_done - t_en)/1u
echo "bias_ok_us = $&bias_ok_us"
echo "trim_code = $&trim_code"
echo "cal_cycles = $&cal_cycles"
.endc
.end
