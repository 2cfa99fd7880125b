Trim DAC settling after each trial code, SEARCH and TH_EN change
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.options method=gear reltol=1e-4

vsup vdd 0 {vdd}
vref vref_source 0 0.6
rref vref_source vref 50
rterm rfin 0 50

* control states
* One index source steps through the states, one a microsecond with 1 ns edges, and every
* line takes its level from a table of that index. A dc sweep of the same index then gives the
* operating point of every state in one analysis. The states are a search from 64 up to 91
* that ends in DONE, a restart at 64 and a search down to 0, and a restart and a search to 63,
* then a last restart that flips every bit.
vindex index 0 dc 0 pwl(
+ 0 0 1u 0 1001n 1 2u 1 2001n 2 3u 2 3001n 3
+ 4u 3 4001n 4 5u 4 5001n 5 6u 5 6001n 6 7u 6 7001n 7
+ 8u 7 8001n 8 9u 8 9001n 9 10u 9 10001n 10 11u 10 11001n 11
+ 12u 11 12001n 12 13u 12 13001n 13 14u 13 14001n 14 15u 14 15001n 15
+ 16u 15 16001n 16 17u 16 17001n 17 18u 17 18001n 18 19u 18 19001n 19
+ 20u 19 20001n 20 21u 20 21001n 21 22u 21 22001n 22 23u 22 23001n 23
+ 24u 23 24001n 24 25u 24 25001n 25)

* control lines from kit inverters, each table holds the complement
bd0 d0_source 0 v = pwl(v(index),
+ 0,{vdd}, 1,{vdd}, 2,{vdd}, 3,{vdd}, 4,{vdd}, 5,{vdd}, 6,{vdd}, 7,0, 8,0,
+ 9,{vdd}, 10,{vdd}, 11,{vdd}, 12,{vdd}, 13,{vdd}, 14,{vdd}, 15,0, 16,{vdd}, 17,{vdd},
+ 18,{vdd}, 19,{vdd}, 20,{vdd}, 21,{vdd}, 22,{vdd}, 23,0, 24,0, 25,{vdd})
rd0 d0_source d0_drive 50
xd0 d0 d0_drive vdd 0 sg13g2_inv_1

bd1 d1_source 0 v = pwl(v(index),
+ 0,{vdd}, 1,{vdd}, 2,{vdd}, 3,{vdd}, 4,{vdd}, 5,{vdd}, 6,0, 7,0, 8,0,
+ 9,{vdd}, 10,{vdd}, 11,{vdd}, 12,{vdd}, 13,{vdd}, 14,0, 15,{vdd}, 16,{vdd}, 17,{vdd},
+ 18,{vdd}, 19,{vdd}, 20,{vdd}, 21,{vdd}, 22,0, 23,0, 24,0, 25,{vdd})
rd1 d1_source d1_drive 50
xd1 d1 d1_drive vdd 0 sg13g2_inv_1

bd2 d2_source 0 v = pwl(v(index),
+ 0,{vdd}, 1,{vdd}, 2,{vdd}, 3,{vdd}, 4,{vdd}, 5,0, 6,{vdd}, 7,{vdd}, 8,{vdd},
+ 9,{vdd}, 10,{vdd}, 11,{vdd}, 12,{vdd}, 13,0, 14,{vdd}, 15,{vdd}, 16,{vdd}, 17,{vdd},
+ 18,{vdd}, 19,{vdd}, 20,{vdd}, 21,0, 22,0, 23,0, 24,0, 25,{vdd})
rd2 d2_source d2_drive 50
xd2 d2 d2_drive vdd 0 sg13g2_inv_1

bd3 d3_source 0 v = pwl(v(index),
+ 0,{vdd}, 1,{vdd}, 2,{vdd}, 3,{vdd}, 4,0, 5,0, 6,0, 7,0, 8,0,
+ 9,{vdd}, 10,{vdd}, 11,{vdd}, 12,0, 13,{vdd}, 14,{vdd}, 15,{vdd}, 16,{vdd}, 17,{vdd},
+ 18,{vdd}, 19,{vdd}, 20,0, 21,0, 22,0, 23,0, 24,0, 25,{vdd})
rd3 d3_source d3_drive 50
xd3 d3 d3_drive vdd 0 sg13g2_inv_1

bd4 d4_source 0 v = pwl(v(index),
+ 0,{vdd}, 1,{vdd}, 2,{vdd}, 3,0, 4,0, 5,0, 6,0, 7,0, 8,0,
+ 9,{vdd}, 10,{vdd}, 11,0, 12,{vdd}, 13,{vdd}, 14,{vdd}, 15,{vdd}, 16,{vdd}, 17,{vdd},
+ 18,{vdd}, 19,0, 20,0, 21,0, 22,0, 23,0, 24,0, 25,{vdd})
rd4 d4_source d4_drive 50
xd4 d4 d4_drive vdd 0 sg13g2_inv_1

bd5 d5_source 0 v = pwl(v(index),
+ 0,{vdd}, 1,{vdd}, 2,0, 3,{vdd}, 4,{vdd}, 5,{vdd}, 6,{vdd}, 7,{vdd}, 8,{vdd},
+ 9,{vdd}, 10,0, 11,{vdd}, 12,{vdd}, 13,{vdd}, 14,{vdd}, 15,{vdd}, 16,{vdd}, 17,{vdd},
+ 18,0, 19,0, 20,0, 21,0, 22,0, 23,0, 24,0, 25,{vdd})
rd5 d5_source d5_drive 50
xd5 d5 d5_drive vdd 0 sg13g2_inv_1

bd6 d6_source 0 v = pwl(v(index),
+ 0,0, 1,0, 2,0, 3,0, 4,0, 5,0, 6,0, 7,0, 8,0,
+ 9,0, 10,{vdd}, 11,{vdd}, 12,{vdd}, 13,{vdd}, 14,{vdd}, 15,{vdd}, 16,{vdd}, 17,0,
+ 18,{vdd}, 19,{vdd}, 20,{vdd}, 21,{vdd}, 22,{vdd}, 23,{vdd}, 24,{vdd}, 25,0)
rd6 d6_source d6_drive 50
xd6 d6 d6_drive vdd 0 sg13g2_inv_1

bsearch search_source 0 v = pwl(v(index),
+ 0,{vdd}, 1,0, 2,0, 3,0, 4,0, 5,0, 6,0, 7,0, 8,{vdd},
+ 9,0, 10,0, 11,0, 12,0, 13,0, 14,0, 15,0, 16,{vdd}, 17,0,
+ 18,0, 19,0, 20,0, 21,0, 22,0, 23,0, 24,{vdd}, 25,0)
rsearch search_source search_drive 50
xsearch search search_drive vdd 0 sg13g2_inv_1

bth th_source 0 v = pwl(v(index),
+ 0,{vdd}, 1,{vdd}, 2,{vdd}, 3,{vdd}, 4,{vdd}, 5,{vdd}, 6,{vdd}, 7,{vdd}, 8,0,
+ 9,{vdd}, 10,{vdd}, 11,{vdd}, 12,{vdd}, 13,{vdd}, 14,{vdd}, 15,{vdd}, 16,0, 17,{vdd},
+ 18,{vdd}, 19,{vdd}, 20,{vdd}, 21,{vdd}, 22,{vdd}, 23,{vdd}, 24,0, 25,{vdd})
rth th_source th_drive 50
xth th th_drive vdd 0 sg13g2_inv_1
* enable held high
ven en_source 0 0
ren en_source en_drive 50
xen en en_drive vdd 0 sg13g2_inv_1

* blocks, DAC currents through 0 V ammeters
xbias vref en iref idac_bias ref_ok vdd 0 bias
xdbias iref ref_ok en idet bias_ok vdd 0 detector_bias
xdet rfin outp outn idet en vdd 0 detector
xdac d0 d1 d2 d3 d4 d5 d6 th search outp_dac outn_dac idac_dac en vdd_dac 0 trim_dac
vip outp outp_dac 0
vin outn outn_dac 0
vii idac_bias idac_dac 0
vis vdd vdd_dac 0
* comparator held in reset
rclk clk 0 50
xcmp outn outp clk cmp vdd 0 comparator
cok bias_ok 0 3f

.control
set num_threads=1
let static_mv = 0
let error_mv = 0
let k = 0
let settle_error_mv = 0
let monitor_dac_ua = 0
let monitor_port_na = 0
save v(outp) v(outn) i(vip) i(vin) i(vii) i(vis)

* static levels, and the DAC current while monitoring at code 63
dc vindex 0 25 1
let static_mv = (v(outp) - v(outn))/1m
let monitor_dac_ua = (i(vip)[24] + i(vin)[24] + i(vii)[24] + i(vis)[24])/1u
let monitor_port_na = i(vis)[24]/1n

* 500 ns after every change
tran 5n 26u 0 20n
let error_mv = 0*static_mv
linearize v(outp) v(outn)
let vdiff_mv = (v(outp) - v(outn))/1m
let k = 1
while k lt length(static_mv)
  let error_mv[k] = vdiff_mv[200*k + 100] - static_mv[k]
  let k = k + 1
end
let settle_error_mv = vecmax(abs(error_mv))
print static_mv error_mv
echo "monitor_dac_ua = $&monitor_dac_ua"
echo "monitor_port_na = $&monitor_port_na"
echo "settle_error_mv = $&settle_error_mv"
.endc
.end
