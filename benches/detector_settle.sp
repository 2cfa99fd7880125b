Detector output settling after the largest trim move of the search
vsup vdd 0 {vdd}
vref vrefs 0 0.6
rref vrefs vref 50
ven ens 0 {vdd}
ren ens en 50

* trim lines from kit inverters, as the logic drives them
* Each source is the inverse of its line. The code starts at 64 with SEARCH high, moves to 32
* (32 steps, the largest move between two trials) at 1 us and back to 64 at 4 us.
vd5 d5s 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 4u 0 4.002u {vdd})
vd6 d6s 0 pwl(0 0 1u 0 1.002u {vdd} 4u {vdd} 4.002u 0)
vlow lows 0 {vdd}
vsrch srchs 0 0
xinv5 d5 d5s vdd 0 sg13g2_inv_1
xinv6 d6 d6s vdd 0 sg13g2_inv_1
xinvlow low lows vdd 0 sg13g2_inv_1
xinvsrch srch srchs vdd 0 sg13g2_inv_1

* detector, DAC and bias, with the threshold leg off and the comparator held in reset
rterm rfin 0 50
xbias vref en idet idac bias_ok vdd 0 bias
xdet rfin outp outn idet en vdd 0 detector
xdac low low low low low d5 d6 low srch outp outn idac en vdd 0 trim_dac
rclk clk 0 50
xcmp outn outp clk cmp vdd 0 comparator
cok bias_ok 0 3f

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(outp) v(outn) v(vdd)
tran 1n 7u 0 5n
let vdiff = v(outp) - v(outn)

* error 500 ns after each move, against the level just before the next one
meas tran down_read find vdiff at=1.5u
meas tran down_final find vdiff at=3.9u
meas tran up_read find vdiff at=4.5u
meas tran up_final find vdiff at=6.9u
let down_move_mv = abs(down_final - up_final)*1e3
let down_error_mv = abs(down_read - down_final)*1e3
let up_error_mv = abs(up_read - up_final)*1e3
echo "move of $&down_move_mv mV: error $&down_error_mv mV down, $&up_error_mv mV up, 500 ns after the move"
if up_error_mv gt down_error_mv
  let settle_error_mv = up_error_mv
else
  let settle_error_mv = down_error_mv
end
print settle_error_mv
.endc
.end
