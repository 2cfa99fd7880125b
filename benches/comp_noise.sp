* comparator input-referred noise, estimate from .noise

.options method=gear reltol=1e-4

* supply
VDD vdd 0 {vdd}

* clock through 50 ohm
* VCLKDC is zero in the transient and holds the clock at a DC level in the noise run.
VCLK clksrc 0 pulse(0 {vdd} 500n 1n 1n 499n 1u)
VCLKDC clkdc clksrc 0
RCLK clkdc clk 50

* inputs at the detector output level
* Plain sources here, so the detector's own kT/C stays out of the comparator figure.
VINP inp 0 {vdd-0.1} ac 1
VINN inn 0 {vdd-0.1}

XDUT inp inn clk q vdd 0 comparator

* next stage, one flip-flop data input
CLOAD q 0 3f

.control
set num_threads=1

* integration time
* The pair integrates from the clock edge until the outputs leave VDD, because by then
* the cross-coupled nmos are on and the latch amplifies signal and noise alike.
tran 0.05n 0.6u 0.45u
let vddv = v(vdd)[0]
let half = vddv / 2
let xlevel = 0.9 * vddv
let xcm = (v(xdut.xa) + v(xdut.xb)) / 2
meas tran tclk when v(clk)=$&half rise=1
meas tran tend when xcm=$&xlevel fall=1
let tint = tend - tclk
set tint = "$&tint"
set vddv = "$&vddv"

* integration bias point
* We hold CLK at the DC level that puts the pair's drains 150 mV below VDD. The pair is then
* saturated with the precharge pmos as its load and the latch still off. The load adds noise
* that the real integration does not have, so the estimate errs high.
let target = vddv - 0.15
set target = "$&target"
set low = 0.3
set high = "$vddv"
repeat 14
  let level = ($low + $high) / 2
  set level = "$&level"
  alter VCLKDC dc = $level
  op
  if v(xdut.dp) gt $target
    set low = "$level"
  else
    set high = "$level"
  end
end
let miss = abs(v(xdut.dp) - $target)
if miss gt 0.01
  echo error: the bias search missed the drain target
  quit 1
end
let vtail = v(xdut.tail)
set vtail = "$&vtail"

* input-referred noise
* The integration window of length tint is a sinc filter with a noise bandwidth of 1/(2 tint).
* A single pole at 1/(pi tint) has the same noise bandwidth and avoids aliasing the sinc lobes
* on a log grid, so we weight the input-referred density with it.
noise v(xdut.dp, xdut.dn) VINP dec 40 1k 100G 1
setplot previous
let corner = 1 / (pi * $tint)
let weight = 1 / (1 + (frequency / corner)^2)
let density = inoise_spectrum^2 * weight
let cumulative = integ(density)
let count = length(cumulative)
let noise_uv = sqrt(cumulative[count - 1]) * 1e6
let flat = inoise_spectrum[160] * 1e9

echo comparator noise is an estimate from .noise at an integration bias point because ngspice has no periodic noise analysis
let tintns = $tint * 1e9
echo integration time $&tintns ns, clock held at $level V, pair source at $vtail V, input density at 10 MHz $&flat nV/rtHz
print noise_uv
.endc

.end
