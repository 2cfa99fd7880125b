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
* ending in DONE, a restart at 64 and a search down to 0, a restart and a search up to 127,
* a restart and a search to 63, and a last restart that flips every bit.
vindex index 0 dc 0 pwl(
+ 0 0 2u 0 2001n 1 3u 1 3001n 2 4u 2 4001n 3
+ 5u 3 5001n 4 6u 4 6001n 5 7u 5 7001n 6 8u 6 8001n 7
+ 9u 7 9001n 8 10u 8 10001n 9 11u 9 11001n 10 12u 10 12001n 11
+ 13u 11 13001n 12 14u 12 14001n 13 15u 13 15001n 14 16u 14 16001n 15
+ 17u 15 17001n 16 18u 16 18001n 17 19u 17 19001n 18 20u 18 20001n 19
+ 21u 19 21001n 20 22u 20 22001n 21 23u 21 23001n 22 24u 22 24001n 23
+ 25u 23 25001n 24 26u 24 26001n 25 27u 25 27001n 26 28u 26 28001n 27
+ 29u 27 29001n 28 30u 28 30001n 29 31u 29 31001n 30 32u 30 32001n 31
+ 33u 31 33001n 32 34u 32 34001n 33)

* control lines from kit inverters, each table holds the complement
bd0 d0_source 0 v = pwl(v(index),
+ 0,{vdd}, 1,{vdd}, 2,{vdd}, 3,{vdd}, 4,{vdd}, 5,{vdd}, 6,{vdd}, 7,0, 8,0,
+ 9,{vdd}, 10,{vdd}, 11,{vdd}, 12,{vdd}, 13,{vdd}, 14,{vdd}, 15,0, 16,{vdd}, 17,{vdd},
+ 18,{vdd}, 19,{vdd}, 20,{vdd}, 21,{vdd}, 22,{vdd}, 23,0, 24,0, 25,{vdd}, 26,{vdd},
+ 27,{vdd}, 28,{vdd}, 29,{vdd}, 30,{vdd}, 31,0, 32,0, 33,{vdd})
rd0 d0_source d0_drive 50
xd0 d0 d0_drive vdd 0 sg13g2_inv_1

bd1 d1_source 0 v = pwl(v(index),
+ 0,{vdd}, 1,{vdd}, 2,{vdd}, 3,{vdd}, 4,{vdd}, 5,{vdd}, 6,0, 7,0, 8,0,
+ 9,{vdd}, 10,{vdd}, 11,{vdd}, 12,{vdd}, 13,{vdd}, 14,0, 15,{vdd}, 16,{vdd}, 17,{vdd},
+ 18,{vdd}, 19,{vdd}, 20,{vdd}, 21,{vdd}, 22,0, 23,0, 24,0, 25,{vdd}, 26,{vdd},
+ 27,{vdd}, 28,{vdd}, 29,{vdd}, 30,0, 31,0, 32,0, 33,{vdd})
rd1 d1_source d1_drive 50
xd1 d1 d1_drive vdd 0 sg13g2_inv_1

bd2 d2_source 0 v = pwl(v(index),
+ 0,{vdd}, 1,{vdd}, 2,{vdd}, 3,{vdd}, 4,{vdd}, 5,0, 6,{vdd}, 7,{vdd}, 8,{vdd},
+ 9,{vdd}, 10,{vdd}, 11,{vdd}, 12,{vdd}, 13,0, 14,{vdd}, 15,{vdd}, 16,{vdd}, 17,{vdd},
+ 18,{vdd}, 19,{vdd}, 20,{vdd}, 21,0, 22,0, 23,0, 24,0, 25,{vdd}, 26,{vdd},
+ 27,{vdd}, 28,{vdd}, 29,0, 30,0, 31,0, 32,0, 33,{vdd})
rd2 d2_source d2_drive 50
xd2 d2 d2_drive vdd 0 sg13g2_inv_1

bd3 d3_source 0 v = pwl(v(index),
+ 0,{vdd}, 1,{vdd}, 2,{vdd}, 3,{vdd}, 4,0, 5,0, 6,0, 7,0, 8,0,
+ 9,{vdd}, 10,{vdd}, 11,{vdd}, 12,0, 13,{vdd}, 14,{vdd}, 15,{vdd}, 16,{vdd}, 17,{vdd},
+ 18,{vdd}, 19,{vdd}, 20,0, 21,0, 22,0, 23,0, 24,0, 25,{vdd}, 26,{vdd},
+ 27,{vdd}, 28,0, 29,0, 30,0, 31,0, 32,0, 33,{vdd})
rd3 d3_source d3_drive 50
xd3 d3 d3_drive vdd 0 sg13g2_inv_1

bd4 d4_source 0 v = pwl(v(index),
+ 0,{vdd}, 1,{vdd}, 2,{vdd}, 3,0, 4,0, 5,0, 6,0, 7,0, 8,0,
+ 9,{vdd}, 10,{vdd}, 11,0, 12,{vdd}, 13,{vdd}, 14,{vdd}, 15,{vdd}, 16,{vdd}, 17,{vdd},
+ 18,{vdd}, 19,0, 20,0, 21,0, 22,0, 23,0, 24,0, 25,{vdd}, 26,{vdd},
+ 27,0, 28,0, 29,0, 30,0, 31,0, 32,0, 33,{vdd})
rd4 d4_source d4_drive 50
xd4 d4 d4_drive vdd 0 sg13g2_inv_1

bd5 d5_source 0 v = pwl(v(index),
+ 0,{vdd}, 1,{vdd}, 2,0, 3,{vdd}, 4,{vdd}, 5,{vdd}, 6,{vdd}, 7,{vdd}, 8,{vdd},
+ 9,{vdd}, 10,0, 11,{vdd}, 12,{vdd}, 13,{vdd}, 14,{vdd}, 15,{vdd}, 16,{vdd}, 17,{vdd},
+ 18,0, 19,0, 20,0, 21,0, 22,0, 23,0, 24,0, 25,{vdd}, 26,0,
+ 27,0, 28,0, 29,0, 30,0, 31,0, 32,0, 33,{vdd})
rd5 d5_source d5_drive 50
xd5 d5 d5_drive vdd 0 sg13g2_inv_1

bd6 d6_source 0 v = pwl(v(index),
+ 0,0, 1,0, 2,0, 3,0, 4,0, 5,0, 6,0, 7,0, 8,0,
+ 9,0, 10,{vdd}, 11,{vdd}, 12,{vdd}, 13,{vdd}, 14,{vdd}, 15,{vdd}, 16,{vdd}, 17,0,
+ 18,0, 19,0, 20,0, 21,0, 22,0, 23,0, 24,0, 25,0, 26,{vdd},
+ 27,{vdd}, 28,{vdd}, 29,{vdd}, 30,{vdd}, 31,{vdd}, 32,{vdd}, 33,0)
rd6 d6_source d6_drive 50
xd6 d6 d6_drive vdd 0 sg13g2_inv_1

bsearch search_source 0 v = pwl(v(index),
+ 0,{vdd}, 1,0, 2,0, 3,0, 4,0, 5,0, 6,0, 7,0, 8,{vdd},
+ 9,0, 10,0, 11,0, 12,0, 13,0, 14,0, 15,0, 16,{vdd}, 17,0,
+ 18,0, 19,0, 20,0, 21,0, 22,0, 23,0, 24,{vdd}, 25,0, 26,0,
+ 27,0, 28,0, 29,0, 30,0, 31,0, 32,{vdd}, 33,0)
rsearch search_source search_drive 50
xsearch search search_drive vdd 0 sg13g2_inv_1

bth th_source 0 v = pwl(v(index),
+ 0,{vdd}, 1,{vdd}, 2,{vdd}, 3,{vdd}, 4,{vdd}, 5,{vdd}, 6,{vdd}, 7,{vdd}, 8,0,
+ 9,{vdd}, 10,{vdd}, 11,{vdd}, 12,{vdd}, 13,{vdd}, 14,{vdd}, 15,{vdd}, 16,0, 17,{vdd},
+ 18,{vdd}, 19,{vdd}, 20,{vdd}, 21,{vdd}, 22,{vdd}, 23,{vdd}, 24,0, 25,{vdd}, 26,{vdd},
+ 27,{vdd}, 28,{vdd}, 29,{vdd}, 30,{vdd}, 31,{vdd}, 32,0, 33,{vdd})
rth th_source th_drive 50
xth th th_drive vdd 0 sg13g2_inv_1
ven en_source 0 0
ren en_source en_drive 50
xen en en_drive vdd 0 sg13g2_inv_1

* blocks, DAC currents through 0 V ammeters
xbias vref en idet idac_bias bias_ok vdd 0 bias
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
let t_check = 0
let settle_error_mv = 0
save v(outp) v(outn) v(index)

* static levels
dc vindex 0 33 1
let static_mv = (v(outp) - v(outn))/1m
rusage time

* 500 ns after every change
tran 5n 35u 0 20n
rusage time
let error_mv = 0*static_mv
linearize v(outp) v(outn)
let vdiff_mv = (v(outp) - v(outn))/1m
let k = 1
while k lt length(static_mv)
  let error_mv[k] = vdiff_mv[200*k + 300] - static_mv[k]
  let k = k + 1
end
let settle_error_mv = vecmax(abs(error_mv))
print static_mv error_mv
echo "settle_error_mv = $&settle_error_mv"
.endc
.end
