Diecal calibration from a supply ramp
.include "$ROOT/circuits/diecal_afe.sp"
.include "$ROOT/circuits/diecal_channel.sp"
.include "$ROOT/build/rtl/diecal_ctrl.spice"
.options method=gear reltol=1e-4 rshunt=1e12 itl4=100

* supply ramp, then enable
Vsupply vdd 0 pwl(0 0 5u {vdd})
Ven en_source 0 pwl(0 0 5.2u 0 5.202u {vdd})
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

* Replica comparator on its own supply, held in reset during the calibration. Its offset,
* found afterwards by bisection, is the nominal offset of the comparator in the channel.
Vreplica_supply replica_vdd 0 {vdd}
Vreplica_p replica_p_source 0 {vdd-0.19}
Rreplica_p replica_p_source replica_p 50
Vreplica_n replica_n_source 0 {vdd-0.19}
Rreplica_n replica_n_source replica_n 50
Vreplica_clk replica_clk_source 0 pwl(0 0 1 0)
Xreplica_clk replica_clk replica_clk_source replica_vdd 0 sg13g2_inv_1
Xreplica replica_p replica_n replica_clk_n replica_q replica_vdd 0 comparator
Xreplica_clk_n replica_clk_n replica_clk replica_vdd 0 sg13g2_inv_1
Xreplica_load replica_load replica_q replica_vdd 0 sg13g2_inv_1

* next-stage loads
Xload_done done_load done vdd 0 sg13g2_inv_1
Xload_alarm alarm_load alarm vdd 0 sg13g2_inv_1

.control
set num_threads=1
let vdiff_keep = 0
let trim_keep = 0
let alarm_keep = 0
let cycles_keep = 0
let half_keep = 0
let vdd_keep = 0
let offset_low = -5m
let offset_high = 5m
let offset_middle = 0
let replica_decision = 0
let probe = 0
save v(vdd_level) v(en) v(done) v(alarm) v(vdd) i(vsupply) v(xchan.bias_ok) v(xchan.search)
+ v(xchan.xafe.outp) v(xchan.xafe.outn) v(xchan.trim0) v(xchan.trim1) v(xchan.trim2)
+ v(xchan.trim3) v(xchan.trim4) v(xchan.trim5) v(xchan.trim6)
tran 20n 50u 0 50n
let vdd_value = v(vdd_level)[0]
let half = vdd_value/2

* start-up timing
meas tran t_en when v(en)=half rise=1
meas tran t_ok when v(xchan.bias_ok)=half rise=1
meas tran t_search when v(xchan.search)=half rise=1
meas tran t_done when v(done)=half rise=1
meas tran outp_final find v(xchan.xafe.outp) at=t_search
meas tran t_settle when v(xchan.xafe.outp)='outp_final+0.5m' cross=last from=t_en to=t_search
let bias_ok_us = (t_ok - t_en)/1u
let settle_us = (t_settle - t_en)/1u
let search_start_us = (t_search - t_en)/1u
echo "bias_ok_us = $&bias_ok_us"
echo "settle_us = $&settle_us"
echo "search_start_us = $&search_start_us"

* detector offset seen by the search, code 64 with the attenuator off
meas tran outp_start avg v(xchan.xafe.outp) from='t_search-2u' to=t_search
meas tran outn_start avg v(xchan.xafe.outn) from='t_search-2u' to=t_search
let vdiff_start = outp_start - outn_start

* final code and monitoring
let t_end = 49.9u
meas tran b0 find v(xchan.trim0) at=t_end
meas tran b1 find v(xchan.trim1) at=t_end
meas tran b2 find v(xchan.trim2) at=t_end
meas tran b3 find v(xchan.trim3) at=t_end
meas tran b4 find v(xchan.trim4) at=t_end
meas tran b5 find v(xchan.trim5) at=t_end
meas tran b6 find v(xchan.trim6) at=t_end
let trim_code = (b0 gt half) + 2*(b1 gt half) + 4*(b2 gt half) + 8*(b3 gt half) + 16*(b4 gt half) + 32*(b5 gt half) + 64*(b6 gt half)
meas tran alarm_peak max v(alarm) from='t_done+1.5u' to=t_end
meas tran supply_current avg i(vsupply) from='t_done+1.5u' to='t_done+5.5u'
let monitor_power_uw = -supply_current*vdd_value/1u
echo "trim_code = $&trim_code"
echo "monitor_power_uw = $&monitor_power_uw"
let vdiff_keep = vdiff_start
let trim_keep = trim_code
let alarm_keep = alarm_peak
let cycles_keep = (t_done - t_en)/1u
let half_keep = half
let vdd_keep = vdd_value

* replica comparator offset, INP - INN at the decision, by bisection
save v(replica_q)
let probe = 0
while probe < 9
  let offset_middle = (offset_low + offset_high)/2
  let replica_inp = vdd_keep - 0.19 + offset_middle/2
  let replica_inn = vdd_keep - 0.19 - offset_middle/2
  alter vreplica_p dc = $&replica_inp
  alter vreplica_n dc = $&replica_inn
  alter @vreplica_clk[pwl] = [ 0 0 20n 0 20.05n $&vdd_keep ]
  tran 100p 30n 0 100p
  let replica_decision = v(replica_q)[length(v(replica_q))-1]
  if replica_decision gt half_keep
    let offset_high = offset_middle
  else
    let offset_low = offset_middle
  end
  let probe = probe + 1
end
let comparator_offset = (offset_low + offset_high)/2
let comparator_offset_mv = comparator_offset/1m
echo "comparator_offset_mv = $&comparator_offset_mv"

* code that cancels the detector and comparator offsets together
let expected_code = 64 + floor((vdiff_keep + comparator_offset)/0.75m + 0.5)
let code_error = abs(trim_keep - expected_code)
echo "expected_code = $&expected_code"

* cycles count only when the logic's code cancels the offset and ALARM stays low
let cal_cycles = cycles_keep
let alarm_peak = alarm_keep
let half = half_keep
if code_error le 1
  if alarm_peak lt half
    echo "cal_cycles = $&cal_cycles"
  else
    echo "calibration raised ALARM with no RF, so no cycle count is given"
  end
else
  echo "calibration left code $&trim_keep where $&expected_code cancels the offset, so no cycle count is given"
end
.endc
.end
