Trim DAC levels at adjacent codes, SEARCH off and on, threshold leg
vsup vdd 0 {vdd}
vref vrefs 0 0.6
rref vrefs vref 50
ven ens 0 {vdd}
ren ens en 50

* control lines through 50 ohm, set per case below
.param b_d0=0 b_d1=0 b_d2=0 b_d3=0 b_d4=0 b_d5=0 b_d6=0 b_th=0 b_srch=0
vd0 d0s 0 {vdd*b_d0}
rd0 d0s d0 50
vd1 d1s 0 {vdd*b_d1}
rd1 d1s d1 50
vd2 d2s 0 {vdd*b_d2}
rd2 d2s d2 50
vd3 d3s 0 {vdd*b_d3}
rd3 d3s d3 50
vd4 d4s 0 {vdd*b_d4}
rd4 d4s d4 50
vd5 d5s 0 {vdd*b_d5}
rd5 d5s d5 50
vd6 d6s 0 {vdd*b_d6}
rd6 d6s d6 50
vth ths 0 {vdd*b_th}
rth ths th 50
vsrch srchs 0 {vdd*b_srch}
rsrch srchs srch 50

xbias vref en iref idac ref_ok vdd 0 bias
xdbias iref ref_ok en idet bias_ok vdd 0 detector_bias
xdet rfin outp outn idet en vdd 0 detector
rterm rfin 0 50
xdac d0 d1 d2 d3 d4 d5 d6 th srch outp outn idac en vdd 0 trim_dac
* comparator held in reset
rclk clk 0 50
xcmp outn outp clk cmp vdd 0 comparator
cok bias_ok 0 3f

.options method=gear reltol=1e-4
.control
set num_threads=1
alterparam b_d0=1
alterparam b_d1=1
alterparam b_d2=1
alterparam b_d3=1
alterparam b_d4=1
alterparam b_d5=1
alterparam b_d6=0
alterparam b_srch=0
alterparam b_th=0
reset
op
let c63 = (v(outp) - v(outn))*1e3

alterparam b_d0=0
alterparam b_d1=0
alterparam b_d2=0
alterparam b_d3=0
alterparam b_d4=0
alterparam b_d5=0
alterparam b_d6=1
alterparam b_srch=0
alterparam b_th=0
reset
op
let c64 = (v(outp) - v(outn))*1e3

alterparam b_d0=1
alterparam b_d1=0
alterparam b_d2=0
alterparam b_d3=0
alterparam b_d4=0
alterparam b_d5=0
alterparam b_d6=1
alterparam b_srch=0
alterparam b_th=0
reset
op
let c65 = (v(outp) - v(outn))*1e3

alterparam b_d0=1
alterparam b_d1=1
alterparam b_d2=1
alterparam b_d3=1
alterparam b_d4=1
alterparam b_d5=1
alterparam b_d6=0
alterparam b_srch=1
alterparam b_th=0
reset
op
let s63 = (v(outp) - v(outn))*1e3

alterparam b_d0=0
alterparam b_d1=0
alterparam b_d2=0
alterparam b_d3=0
alterparam b_d4=0
alterparam b_d5=0
alterparam b_d6=1
alterparam b_srch=1
alterparam b_th=0
reset
op
let s64 = (v(outp) - v(outn))*1e3

alterparam b_d0=1
alterparam b_d1=0
alterparam b_d2=0
alterparam b_d3=0
alterparam b_d4=0
alterparam b_d5=0
alterparam b_d6=1
alterparam b_srch=1
alterparam b_th=0
reset
op
let s65 = (v(outp) - v(outn))*1e3

alterparam b_d0=0
alterparam b_d1=0
alterparam b_d2=0
alterparam b_d3=0
alterparam b_d4=0
alterparam b_d5=0
alterparam b_d6=1
alterparam b_srch=0
alterparam b_th=1
reset
op
let t64 = (v(outp) - v(outn))*1e3

let step_mv = (op1.c63 - op3.c65)/2
let search_offset_mv = op5.s64 - op2.c64
let threshold_mv = op7.t64 - op2.c64
let code64_mv = op2.c64
print step_mv search_offset_mv threshold_mv code64_mv
echo levels in mV, codes 63 64 65, SEARCH off then on
print op1.c63 op2.c64 op3.c65 op4.s63 op5.s64 op6.s65
.endc
.end
