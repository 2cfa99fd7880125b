* comparator decisions at 1 MHz from detector-like sources

.options method=gear reltol=1e-4

* supply
VDD vdd 0 {vdd}

* clock through 50 ohm, low half first so the first half period resets
VCLK clksrc 0 pulse(0 {vdd} 500n 1n 1n 499n 1u)
RCLK clksrc clk 50

* detector outputs
* Each side is the detector load (25 kOhm, 1 pF) returned to VDD - 0.1 V plus half the
* difference. The difference steps on falling clock edges: +5, -5, +1, -1, +1, -1 mV.
VSP srcp 0 pwl(0 {vdd-0.1+2.5m} 1u {vdd-0.1+2.5m} 1.001u {vdd-0.1-2.5m} 2u {vdd-0.1-2.5m} 2.001u {vdd-0.1+0.5m}
+ 3u {vdd-0.1+0.5m} 3.001u {vdd-0.1-0.5m} 4u {vdd-0.1-0.5m} 4.001u {vdd-0.1+0.5m} 5u {vdd-0.1+0.5m} 5.001u {vdd-0.1-0.5m})
VSN srcn 0 pwl(0 {vdd-0.1-2.5m} 1u {vdd-0.1-2.5m} 1.001u {vdd-0.1+2.5m} 2u {vdd-0.1+2.5m} 2.001u {vdd-0.1-0.5m}
+ 3u {vdd-0.1-0.5m} 3.001u {vdd-0.1+0.5m} 4u {vdd-0.1+0.5m} 4.001u {vdd-0.1-0.5m} 5u {vdd-0.1-0.5m} 5.001u {vdd-0.1+0.5m})
RLP srcp inp 25k
CFP inp 0 1p
RLN srcn inn 25k
CFN inn 0 1p

XDUT inp inn clk q vdd 0 comparator

* next stage, one flip-flop data input
CLOAD q 0 3f

.control
set num_threads=1
save v(clk) v(q) v(inp) v(inn) v(vdd) i(VDD)
tran 0.2n 6u
let half = v(vdd)[0] / 2
let vdiff = v(inp) - v(inn)
let vcm = (v(inp) + v(inn)) / 2

* decisions
* Q toggles at every decision after the first, so the first one gives no delay.
let expect = vector(6) * 0
let expect[0] = 1
let expect[2] = 1
let expect[4] = 1
let wrong = 0
let worst = 0
let kick = 0
let cmkick = 0
let k = 0
repeat 6
  let tedge = 0.5u + k * 1u
  let tread = tedge + 200n
  let tpre = tedge - 2n
  let tkick = tedge + 50n
  meas tran qread find v(q) at=$&tread
  meas tran dvpre find vdiff at=$&tpre
  meas tran cmpre find vcm at=$&tpre
  meas tran dvmax max vdiff from=$&tedge to=$&tkick
  meas tran dvmin min vdiff from=$&tedge to=$&tkick
  meas tran cmmin min vcm from=$&tedge to=$&tkick
  meas tran tclk when v(clk)=$&half rise=1 td=$&tpre
  meas tran tq when v(q)=$&half cross=1 td=$&tpre
  let delay = tq - tclk
  let level = qread gt half
  if level ne expect[k]
    let wrong = wrong + 1
  end
  if k gt 0 and delay gt worst
    let worst = delay
  end
  if dvmax - dvpre gt kick
    let kick = dvmax - dvpre
  end
  if dvpre - dvmin gt kick
    let kick = dvpre - dvmin
  end
  if cmpre - cmmin gt cmkick
    let cmkick = cmpre - cmmin
  end
  let dvmv = dvpre * 1e3
  let dns = delay * 1e9
  if k gt 0
    echo decision $&k input difference $&dvmv mV, Q level $&level, delay $&dns ns
  else
    echo decision $&k input difference $&dvmv mV, Q level $&level
  end
  let k = k + 1
end

meas tran iavg avg i(VDD) from=1u to=6u
let power_uw = -iavg * v(vdd)[0] * 1e6
echo supply power at one decision a microsecond: $&power_uw uW

let kickmv = kick * 1e3
let cmkickmv = cmkick * 1e3
echo wrong decisions: $&wrong of 6
let wrong_decisions = wrong
print wrong_decisions
echo kickback within 50 ns of a decision: differential $&kickmv mV, common mode $&cmkickmv mV
let tdecide_ns = worst * 1e9
print tdecide_ns
if wrong gt 0
  echo error: wrong comparator decisions
  quit 1
end
.endc

.end
