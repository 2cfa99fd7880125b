Diecal power-down current with the clock running
.include "$ROOT/circuits/diecal_afe.sp"
.include "$ROOT/circuits/diecal_channel.sp"
.include "$ROOT/build/rtl/diecal_ctrl.spice"
.options method=gear reltol=1e-4 rshunt=1e12 itl4=100 klu

* supply
Vsupply vdd 0 {vdd}

* enable low
Ven en_source 0 0
Ren en_source en 50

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
save i(vsupply)
tran 20n 5.5u 0 50n
meas tran supply_current avg i(vsupply) from=1.5u to=5.5u
let idd_na = -supply_current/1n
echo "idd_na = $&idd_na"
.endc
.end
