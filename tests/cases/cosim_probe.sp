logic image load through d_cosim
.model to_logic adc_bridge(in_low=0.6 in_high=0.6)
.model from_logic dac_bridge(out_low=0 out_high=1.2 t_rise=100p t_fall=100p)
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["IMAGE"]

* EN and BIAS_OK rise at 1.2 us and release the reset; LVL, RETRIM and CMP low; 1 MHz clock
Vclk clk 0 pulse(0 1.2 0.5u 2n 2n 498n 1u)
Vhigh high 0 pwl(0 0 1.2u 0 1.21u 1.2)
Vlow low 0 0
Ain [clk high high low low low low low low low low] [d_clk d_en d_ok d_l3 d_l2 d_l1 d_l0 d_r d_p1 d_p0 d_cmp]
+ to_logic
Alogic [d_clk d_en d_ok d_l3 d_l2 d_l1 d_l0 d_r d_p1 d_p0 d_cmp]
+ [o22 o21 o20 o19 o18 o17 o16 o15 o14 o13 o12 o11 o10 o9 o8 o7 o6 o5 o4 o3 o2 o1 o0] ctrl_logic
Aout [o13] [done] from_logic
Rdone done 0 1k

.control
tran 10n 20u
let done_end = v(done)[length(v(done)) - 1]
echo "done_end = $&done_end"
.endc
.end
