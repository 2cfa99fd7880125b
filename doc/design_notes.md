# Design notes

Each entry is a failure met while designing Diecal, with its cause and the fix. Figures name the run that showed them.

## Attenuator

**The planned arm values could not be met with real switches.** The ideal section values of the
plan with 60 to 100 um switches gave about 11 dB of insertion loss. Each switch terminal carries
about 0.27 fF of junction per um and Ron·W is about 660 Ohm·um at tt, while the Lin, C, Lout
match absorbs only about 130 fF. The switches were cut to 40 um or less, every section got a
bypass, and the steps were fitted again (`atten_sp` at tt, schematic).

**Kit resistors setting the steps gave too much error.** With MOS kept under 30 % of every arm,
the best fit under 7 dB of loss still had 0.75 to 1.3 dB of RMS error. The series switch now sets
the T steps, as the transistor replaces the series resistor of the switching T-attenuator in
"Millimeter-Wave Concurrent Dual-Band SiGe BiCMOS RFIC Phased-Array Transmitter and Components"
(Bae, 2017), Section 4.2.3. The Pi shunt arms are mostly switch. The price is a wider step spread
over corners (the 1 dB step runs from 0.84 to 1.30 dB), while state 15 stays within 0.07 dB.

**The gate resistors cost 0.46 dB.** The plate capacitance of the 46 um rppd gate feed lets the
gates follow about half the RF. The switches were characterised again with their gate feed and
the loss was absorbed. The resistor can't be shortened, because it would fall below 20 kOhm at
the bcs corner.

**rsil drifted at ss_cold.** With rsil in the Pi 8 dB series arm the ss_cold RMS error was
0.47 dB, since rsil falls 21 % at -40 C while the MOS resistance rises. That arm and every shunt
arm use rppd now, and ss_cold reads 0.28 dB.

**A short rsil crashed ngspice.** A 0.5 um wide rsil asked for 11 Ohm came out with a negative
length, because its end resistance alone is 18 Ohm, and ngspice stopped with a segmentation fault
and an empty log. Resistors are now sized with a length of at least twice their width.

**Insertion loss stays over the stretch row.** The reference state passes four bypass switches
of about 25 Ohm each, so the loss is 6.5 dB at tt against the 6 dB stretch row and the plan's
4 dB. The detector gain was raised to place the trip (below).

**Switches 2.5 times narrower lost 16 dB at 60 GHz.** Dividing every width of `atten` by 2.5
keeps the share of off capacitance at 60 GHz, but the four bypasses and the series arms then come
to about 200 Ohm, and the reference state read 16.3 dB at tt with 2.4 dB of RMS error (`atten60_sp`
at tt, schematic, coils 70 and 100 pH). A wider start lost less, so the loss is set by
on-resistance, not by the junctions. We fitted all widths, arms and both coils by least squares to
the 16 steps at 57 to 64 GHz at the four corners, with a penalty on loss above 12 dB at tt. The fit
keeps the total width near that of `atten` and puts most of it into the T series arms; the loss is
13.0 dB at tt with 0.20 to 0.30 dB of RMS error.

**The 60 GHz loss spreads over 5.5 dB of corners.** The reference state reads 11.0 dB at ff_cold
and 16.5 dB at ss_hot against 13.0 dB at tt, as on-resistance is most of the path, so the trip
placement of the 60 GHz front end has to carry more than the 13.3 dB at ss_hot of the level plan.
Part of the loss is the bench's own: with a thru in place of `atten60`, the coils and the
detector on the termination node read 4.3 dB at 60 GHz, of which the detector's input is 2.5 dB.

**The coils' Q was 37.5 at 60 GHz.** The `coil` subcircuit sets its series R for Q 15 at
24 GHz. The 60 GHz bench adds the rest in series, so both coils keep Q 15 at 60 GHz.

## Detector, trim DAC and bias

**The detector pair carried twice its current.** At L = 0.5 um the pair's drains sat 0.8 V above
the reference diode's and DIBL doubled the current (outputs dropped 239 mV instead of 124 mV).
Cascodes biased from a stacked reference diode now hold the pair's VDS at the reference VGS.

**The DAC step came out at 0.50 mV.** DIBL moved the 8 um long unit by 25 % between the diode's
0.25 V and the sinks' 0.8 V of VDS, and the bit 6 switch had a different VGS from the others. A
cascode diode on IDAC, switch gates driven from the IDAC node and switch fingers scaled to each
bit fixed it (`trim_levels` at tt: 0.760 mV).

**The DAC's switches need complementary drives.** The plan's port list of `trim_dac` has no
supply, but steering each sink between OUTP and OUTN needs the inverse of every code bit. The
block has a VDD port for its own inverters, and the front end ties it to the channel's supply.

**A third of a unit can't be drawn as a longer device.** A device three times as long carried 0.76
of a unit, not a third. The threshold leg is 53 whole units instead of 53 1/3 (19.9 mV).

**The bias loop had 42 degrees of margin at ff_cold.** The compensation capacitor went from 1.35
to 2.4 pF with 5 kOhm in series for a zero near 13 MHz (`bias_loop` at ff_cold: 64 degrees), and
the settle at ss_cold is 5.2 us.

**The tt trip landed at -12.9 dBm.** With 6.5 dB of attenuator loss and the planned ID·RL of
100 mV, the 20 mV threshold needed -12.9 dBm at RFIN, outside -17 to -13 dBm. Each side now
carries 5 uA into 30 kOhm (ID·RL of 150 mV), Cc went from 0.3 to 1 pF so the gate keeps 97 % of
the swing, and the DAC unit was scaled to 12.5 nA so the step stays 0.75 mV and the threshold
20 mV on the larger load. The differential output noise rose from 173 to 202 uV, over the plan's
180 uV budget (`detector_noise` at tt), while its input-referred value fell.

**The DAC switches took microseconds to turn on.** The switch drivers ran from the IDAC node
(about 0.38 V at tt), so their PMOS pull-ups had less VSG than their threshold. Every bench then
started each trial from an operating point, so none saw it. A deck that steps the code once a
microsecond read 12.4 mV short of the static level 500 ns after 64 to 96, and the threshold leg
was 19.7 mV short 500 ns after DONE (`trim_settle` at tt, 34.0 mV worst). In a co-simulated
calibration at tt the differential output was still 1.6 mV off its settled level ten cycles after
enable, and at ff_cold ALARM rose for the first cycle after DONE. The drivers now run from VDD, a
cascode biased from IDAC holds each sink drain at the reference level, and short switches steer
the cascode current (`trim_settle`: 0.020 to 0.034 mV over the corners, limit 0.19 mV).

**A threshold leg that stopped while off settled slowly at DONE.** With the new drives, a leg
that stopped and restarted was still 5.4 mV short 500 ns after DONE (`trim_settle` at tt). The
threshold leg and the SEARCH unit now run into VDD through dump switches while they are off. This
costs 13 nA while monitoring and 0.66 uA during the search.

**BIAS_OK pulsed at enable.** With the comparator tails off after a supply ramp, OKA and OKB
floated to 1.08 V at ss_cold and 1.28 V at ff_cold. BIAS_OK then rose within 1 ns of EN, fell,
and rose for real 5.1 us later, which would release the logic's reset before the currents were
up. CA and CB are now held at VDD and OKA and OKB at VSS while EN is low (`bias_enable`: one
rise at every corner, after the reference current passes half its value, at the same time as
before).

**A large sample during the search is partly absorbed.** In the off state the attenuator input
is a reflective open, and Lin raises the open-circuit swing by about 1.3 times against the off
capacitance, to -0.82 to +1.15 V at +3 dBm at ss_hot. Below about -0.6 V the drain junctions of
XMT2A and XMT2R conduct into the substrate, and their channels open because the gates follow only
half the swing. The `offstate` bench reads -0.42 to -0.93 dB of reflection at +3 dBm over the
corners, -1.6 to -2.2 dB at +6 dBm and about -3.3 dB at +10 dBm, where half the power is absorbed
and XMT2R sees 2.4 V from drain to source. The attenuator is unchanged, because the input
junction at 0 V DC sets this limit. The datasheet allows at most +3 dBm during the search.

## Comparator and logic

**The comparator showed hysteresis.** A +1 mV decision after a -5 mV one came out wrong, because
a NAND latch loaded the two StrongARM outputs differently in its two states. Equal inverters
between those outputs and a NOR latch removed it.

**The first comparator estimated 459 uV of noise.** Small drain capacitors and a short tail gave
only 0.6 ns of integration. A 16/1 um pair in 8 fingers and 600 fF on each drain give 212 uV at
tt and 281 uV at ss_hot (`comp_noise`, an estimate from .noise).

**The residual after trim was over its budget.** Counting the trim step's quantisation and the
noise at the comparator input once in the last search decision and once in a decision in use,
the residual is 3 sqrt(q^2 + 2 (sc^2 + sd^2)) with q = step/sqrt(12), sc the comparator's noise
and sd the detector's differential output noise. With 600 fF integration capacitors and a 1 pF
output filter it came to 1.40 mV at tt and 1.61 mV at ss_hot, over the 1.5 mV limit before any
DAC error. In the comparator estimate, the flicker noise of the 1/0.13 um precharge devices was
168 of the 281 uV at ss_hot. The estimate's bias point holds them on as the pair's load, while in
a decision they are off during the integration, so most of that part belongs to the estimate and
not to the comparator. They are 8/1 um now, with the same strength and 60 times the area, which
removes it from the estimate. The noise that the pair integrates in a decision fell only with the
integration capacitors, from 600 to 800 fF (1 pF would have taken 3.4 uW of the monitoring power
at tt, against 2.9 uW), that is by about 13 %. The detector's filter is 2 pF (tau 64 ns, 77 ns at
ss_hot), which still settles the largest trim move within a quarter step in the 500 ns before a
decision (`trim_settle`). Each term below is an estimate from `.noise` at that corner (the
comparator at its 150 mV drain operating point), from the CI run:

| Corner | sc (uV) | sd (uV) | Step (mV) | q (mV) | Residual, 3 sigma (mV) |
|---|---|---|---|---|---|
| tt | 119.6 | 149.0 | 0.759 | 0.219 | 1.04 |
| ss_cold | 110.2 | 144.7 | 0.749 | 0.216 | 1.01 |
| ss_hot | 143.4 | 143.6 | 0.757 | 0.218 | 1.08 |
| ff_cold | 96.2 | 156.4 | 0.759 | 0.219 | 1.02 |

**The balanced latch is no bias point for .noise.** With CLK at VDD the DC solution has the input
pair in triode with a gain of 0.0075. The bench searches for the clock level that puts the drains
150 mV below VDD, which holds the pair saturated with the precharge devices as its load.

**The synchroniser on the rising edge made DONE land at cycle 32 or 33.** It depended on when the
reset was released, so the synchroniser runs on the falling edge like the rest of the logic.

## Benches

**ngspice's control language has traps.** A `>` inside `let` is an output redirect, so comparisons
use `gt`; a vector made with `let` after an analysis lives in that analysis's plot and is lost with
it, so the benches make their loop variables first, in the constant plot; parameters such as
`{vdd}` are not seen by control code, so the decks read a source that carries the supply.

**The whole-circuit runs stop with "timestep too small".** The calibration and power-down
benches with the logic's 1,600 transistors in the run stopped at a different time and node from
run to run, mostly within a nanosecond of a logic clock edge. The node that the message names is
not the cause. The kit loads PSP103 as a compiled OSDI model with no voltage limiting, so one
Newton solve in a flip-flop can run away to a NaN, and ngspice 45 then retries smaller steps from
that NaN instead of from the last accepted solution, down to the minimum step. No option cures
it (maximum steps, `itl4`, `rshunt`, `gmin`, KLU, trap or gear, tolerances, pads and a settled
supply were all tried). The calibration bench therefore runs every analog block on transistors
and the logic as its gate-level netlist in Icarus, through XSPICE d_cosim, with an adc_bridge on
each input, and a dac_bridge with 100 ps edges and a pair of kit inverters on each output, so the
analog blocks see transistor edges and every logic input keeps a kit gate as its load. It runs to
the end at every corner in about 3 CPU-minutes. The transistor run stays as
`make calibration-transistors`, and `signoff/pending` keeps it as a tool item. Three traps of this
set-up: Icarus runs once per ngspice process, so the second analysis (the check below) switches
the logic off with `alterparam` and `reset` behind an `.if`; iverilog must compile without
`-g2012`, whose `$unit` scope hides the shim's ports; and the shim takes one input and one output
vector, most significant bit first.

**The logic's share of the monitoring power stopped under gear.** The logic alone on
transistors, clocked at 10 MHz into monitoring and then at 1 MHz, stopped with "timestep too
small" under gear at two maximum steps and under gear with ideal input drive, and ran through
with the trapezoidal rule (6 CPU-minutes at tt, 0.87 uW). The first gear run that finished, with
a longer wait in the logic, gave 0.88 uW.

**The calibration check guessed when the replica comparator had not decided.** The first check
found a replica comparator's offset by bisection, read 10 ns after its edge, where a 1 mV decision
takes 16 ns at ss_hot. At the slow corners the replica never decided, the bisection ran to its
limit and the bench expected code 71 where the channel rightly found 64. The replica is gone. The
check now holds the channel's own lines at the final code's neighbours in the search's state,
fires the channel's own comparator, reads it 40 ns after the edge together with its latch nodes,
and fails when the latch has not decided. With mismatch on, this is also the only way to check the
code, because a replica draws its own offset.

**A settle wait from the bias start-up was too long, and then too short.** The wait of 24 cycles
came from the bias start-up before BIAS_OK waited for the currents, so DONE came 36 cycles after
EN at tt and 38 at ss_cold. Cut to 6 cycles with the old DAC, the tt run started its search with
the output 1.6 mV off its settled level, which the calibration bench caught by comparing the level
at the start of the search with an operating point of the same state. With the new DAC the output
settles within a quarter step 0.6 us after BIAS_OK at tt and 1.7 us after it at ss_cold, and the
synchroniser and the 6-cycle wait give it 8 us. DONE comes 18 cycles after EN at tt and 20 at
ss_cold.

**An offset sample took 0.7 CPU-minutes.** The offset bench ran the whole trim search on the
front end, with seven clocked transients of every block, and with the drift runs it was 40 % of
CI. It now takes the front end's levels at code 64 and its neighbours from operating points, then
switches the front end off and bisects a comparator alone, fed from two sources through copies of
the detector's load and filter at those levels. A sample takes about 13 CPU-seconds. The
comparator is then a draw of its own, not the front end's, which leaves the distribution of the
sum unchanged. The drift runs are `make drift`, recorded in `doc/results`.

**Comparator decisions were read too early.** A read 3 ns after the clock edge returned the SR
latch's state from the operating point, because a 1 mV decision takes 9 ns at tt and 16 ns at
ss_hot, and an 18 mV input came out as an alarm. The benches now read 30 ns after the edge in the
search and 25 ns after it in carrier windows, since with 800 fF integration capacitors a 1 mV
decision takes 20.8 ns at ss_hot.

**A 75 ns carrier window took over 12 minutes.** Gear under its own step control took 1.2 ps steps
at reltol=1e-4. The windows run with the trapezoidal rule at a fixed 3 ps step, within 1 % of the
small-step result for the RF device's mean current, where gear at 3 ps read 13 % low. Since a
window is about 2.5 output time constants, the benches extrapolate the settled detector output
from three samples in the window, and the comparator decisions stay those of the 75 ns window.

**The 2 pF output filter set the window lengths again.** With a 64 ns output time constant (77 ns
at ss_hot) each window is sized to its row. The 0 dBm detector window runs 15 ns and reads the
drop reached (47.7 mV at ss_hot against 20 mV). The trip level and the trip search windows run
45 ns with samples 17.5 ns apart, and the extrapolation at tt gave 18.935 mV against 18.949 mV
from a 150 ns window. The channel's alarm case runs 75 ns, which ends 4.5 mV past the threshold
at ss_hot, and its quiet cases 40 ns. The trip's confirmation windows 1 dB either side run
130 ns, after which the output 1 dB above the trip stands 9 % over the turnover.

**The first clean-clone CI of these benches took 209 CPU-minutes and 36 minutes.** The trip bench
ran its four carrier windows one after another in one process (23 minutes), and it could only
start once the offset samples, the calibration runs and the channel runs had freed a core, so it
set the wall time. Its two search windows and its two confirmation windows now run as parallel
ngspice processes after the trim search, which brings it to 13 minutes at the same CPU. The
calibration runs simulated 49 us whether DONE came at 17 cycles or 40, and now stop 6.6 us after
DONE with ngspice's `stop when` and `resume` (3 CPU-minutes a corner instead of 6), and the
mismatch calibration runs two seeds instead of three, whose offsets are 3 and 13 steps. The next
clean-clone CI took 184.6 CPU-minutes and 28 minutes.

**With the shaped detector bias the CI took 235 CPU-minutes and 34 minutes.** A `signoff run
signoff/diecal.toml` of commit f4756f5 on a quiet eight-core machine took 233.6 CPU-minutes and
34.3 minutes, over the 200 and 30 of the budget, and the clean-clone CI of that commit ended after
37.8 minutes with the ff_cold trim_settle run past its 3-minute limit. The trip bench alone took
about 36 CPU-minutes: its two 130 ns confirmation windows ran 13 minutes each, as two processes.
The channel's check windows ran 25 ns past the clock edge with the carrier on, whether the latch
had decided after 4 ns or 21, and the supply ramp ran on to 12 us,
calibrating, although its row looks only at the points before BIAS_OK (5.4 to 7.1 us).

The trip bench now finds its settled levels as the channel bench does, from a 5 ns carrier window
at each bracket power and an operating point with the pair's current steps forced. Two check
windows started from the predicted level confirm the trip 1 dB either side, in one process, in
7.7 CPU-minutes at tt, and the trip is the same -13.995 dBm. The check windows stop about 3 ns
after the latch has split with CMP at a rail (`stop when` on a sensing flag). The channel's four
corners took 35.8 minutes summed in the CI run of commit 0c22fb1 against 49.1 in the run of
f4756f5, with the same margins. The ramp stops once BIAS_OK passes 0.9 V, which takes 3.2
CPU-minutes a corner against 6.3 with the same figures. The offset bench reads its code-64 levels
at the operating point of its output noise analysis, one operating point fewer a sample (19
against 22 CPU-seconds, the same figures). The logic's power run uses KLU, 10 minutes against 15
with the same 1.3156 uW. The trim_settle time-out is 8 minutes. Three clean-clone runs
then took 176.2, 199.8 and 187.5 CPU-minutes and 24.3, 29.7 and 25.3 minutes with the same
figures, because the machine's speed moved every run by up to a fifth. In the slow one the
supply ramps, queued among the last own rows, ended 4 minutes after the rest, so the own rows
with the longest runs now come first.

**Both channels added about 75 CPU-minutes to a CI of 176 to 200.** Their first runs took 32.4
CPU-minutes for channel60 at the four corners, 21 for calibration_dual, 7.2 for offstate60, 5.5
for trip60, about 3 for model60 and 6.3 for the dual logic's flow. Four changes to the benches
won part of it back, each checked against the figures it replaced:

- The comparator of a carried case decided at the carrier's 3 ps step, and its 11 to 21 ns
  decision cost as much again as the 10 ns window before the edge. The carrier window now stops
  at the edge, and the comparator is fired on the same output in a run of its own, with the
  carrier off and the forcing sinks holding the pair's current steps, at 100 ps steps. The
  window still shows that the output stays where the sinks put it. The channel at tt gave the same
  four decisions and margins (16.037 mV at worst) with its decision runs taking 2.7 CPU-minutes
  against 7, and channel60 at ss_hot the same 13.191 mV in 5.9 CPU-minutes against 7.9.
- The 0 dBm detector row read the fall reached in a 15 ns window (51.3 mV at ss_hot), a bound
  below the settled fall, in 2.7 CPU-minutes a corner. It now reads the settled fall from the
  pair's current steps as channel60 does: the steps at the quiet output, then the smaller steps at
  the level those hold, whose level is at or above the settled one. That gives 346 mV at ss_hot
  in 1.1 CPU-minutes, in the channel's sign-off and in the drawn core's.
- The logic's share of the 24 GHz monitoring power comes from the held-state run of the dual
  logic (1.316 uW either way, 80 CPU-seconds against 10 minutes).
- The 24 GHz calibration runs on KLU, as the dual one does (the same codes and cycles at
  ff_cold, the settle time 1 ns and the analog power 0.004 uW apart).

The dual logic's flow is a bench of its own, `logic_flow_dual`, with its own time-out, so that
signoff runs the two flows one at a time on one core each instead of side by side.

Even so, the clean-clone CI of commit 2c5d712 took 252.9 CPU-minutes and 36.6 minutes. Under
eight runs at once every run took about a third longer than alone (calibration_dual 26.5
CPU-minutes, channel60 25.0, offstate60 11.1, trip60 5.3). Following the plan's rule for the
60 GHz channel, the transistor trip at 60 GHz (`make trip60`), the off state at 60 GHz at every
corner (`make offstate60`) and the dual calibration at every corner (`make calibration-dual`)
became make targets whose results are recorded in `doc/results`, and CI keeps the model's 60 GHz
trip at every corner, the 60 GHz decisions and detector output at every corner and the dual
calibration and power at tt. Three more cuts, each with the same figures: the offset bench's
operating points skip the plain Newton attempt and step gmin by a factor of 100 (2.7 against 3.8
CPU-seconds an operating point at -40 C), its bisection stops each decision once the probe's
latch has split, and the 24 GHz calibration's check leaves out the final code itself, whose
decision decides nothing (the dual check already did). The power-down bench runs on KLU (the
same figures at every corner, 12 % less CPU). The 24 GHz predicting windows now take the pair's
current from 1 to 3 ns, as the 60 GHz ones do, instead of 2 to 5 ns. That moved the figures a
little, because the mean current still creeps up in those nanoseconds: the trip at tt from
-13.995 to -13.973 dBm (model error 0.298 to 0.277 dB), the channel's smallest margin at ss_hot
from 16.97 to 17.02 mV with the alarm case's from 24.95 to 24.43 mV, and the settled detector
output at 0 dBm at ss_hot from 346 to 339 mV, while every check window still moved by at most
0.02 mV.

The clean-clone CI of commit 30c663d then took 207.0 CPU-minutes and 31.7 minutes. The dual
logic's flow, whose rows stood late among the own rows, started last and ran 4.5 minutes past
every other run, so its rows now come first. Every front-end deck now skips the plain Newton
attempt and steps gmin by 100, as the offset bench does: the model at tt and channel60 at ff_cold
gave the same figures, and the 0 dBm detector output at tt moved from 544.93 to 544.77 mV, inside
the operating point's own tolerance.

## Decision margin, DAC weights and finger form

**An alarm was decided by a fraction of a step.** At ss_hot the `ref_above` case was decided with
OUTP - OUTN 0.32 mV past the turnover, averaged over the 5 ns before the clock edge, while its
settled level was 12.6 mV past it, because its 75 ns window was under one output time constant.
The channel bench now takes the pair's mean currents from a 5 ns carrier window, starts each case
from an operating point in which two sinks draw the same currents from OUTP and OUTN, lets the
sinks fall to zero 1 ps into a 10 ns carrier window, fails the case if the output moves more than
0.2 mV in that window, and decides there. The smallest margin is now printed as its own row.

**The comparator was read before its latch had split.** With the read 10 ns after the edge, the
bench read the latch state left from the search, because even 20 mV takes 19 ns to reach CMP at
ss_hot, mostly integration on the 800 fF drains. The read stays at 25 ns, and a latch that has
not split fails the bench.

**The pair current creeps after the carrier starts.** At ss_hot the detector side rises and the
replica side falls by 14 nA within 8 ns, and a 150 ns deck from the same forced start moved from
-11.71 to -12.47 mV (a deck outside CI). Alarms are therefore decided short of their settled
level, which is the safe side, and quiet cases lose under 0.1 mV.

**The compiled model reports a finger's current as positive either way round.** The kit's PSP
gives a finger's drain current as positive even where the extraction named its source as drain,
so the off-state trim shift had its sign flipped on the extracted netlist and the channel's
current steps came out negative. Both benches add the magnitudes, because the pair's drains sit
well above ground on the cascodes and each finger's current flows one way only.

**Superposition of the DAC's bits came close to its limit from code 0.** Weighing the bits from
code 0 to 127 gave 0.41 uV against 0.5 uV at -40 C and 1.32 V. They are weighed about midscale
now (0.16 uV for the same sample), and the bit codes run before the noise analysis, which had
been left at code 127 and read 155.8 instead of 148.9 uV.

**Operating points scattered by up to 0.6 uV.** At reltol 1e-4 the end point of an operating
point moved with its convergence path, and one sample failed superposition at -0.665 uV. The
front end's operating points in the offset bench use source stepping at reltol 1e-5, which is also
30 % faster than gmin stepping.

**Weighing each bit by its own operating point stopped working with the detector bias.** The
first version set each of bits 0 to 5 alone on top of code 64 and took bit 6 from 63 against 127,
with source stepping at reltol 1e-5, and held superposition to 0.16 uV. With the self-biased
detector bias in the circuit, gmin and source stepping both failed and each operating point fell
back to a transient one that also failed, so a sample ran for minutes. With the default dynamic
gmin stepping the nine points cost about 46 CPU-seconds a sample. The weights now come from the
bits' currents at codes 63 to 65, scaled by the transresistance of the 63 to 65 step, in the
three operating points that the bench solves anyway. They predict the measured step from 63 to 64
within 0.46 uV in one sample and 1.16 uV in another (-40 C, 1.08 V, tt), so the superposition
row is listed as missed.

**The DAC's carries are not monotonic in every sample.** With each sample's own bit weights, the
step at the carries into bits 4 to 6 less the sample's mean step reaches -2.44 to 2.22 LSB at
3 sigma (-40 C, 1.08 V), against the 0.5 LSB stretch row, and the midscale step runs from -0.37 to
1.91 mV. Each bit is one instance of 0.5/8 um unit fingers with its own cascode and switch. The
residual stays inside its limit because the search finds the code on the sample's own DAC, but
the units must be resized or the top bits segmented when the DAC is drawn.

## Periodic re-trim

**The ramp bench stopped at ff_cold once the logic had 48 flip-flops.** The re-trim's period
counter and synchronisers took the logic from 30 to 48 flip-flops, and `ramp_enable` stopped with
"timestep too small" at 5.0009 us at ff_cold, where the ramp's end fell on a falling clock edge.
The bench's clock is delayed by a quarter period, and tt, ss_hot and ff_cold finish again.

**The ramp check passed an aborted transient.** Its interval before BIAS_OK had a preset start,
so a run that stopped early checked an empty interval and printed no fault. The start is no
longer preset, and an empty interval counts as a fault.

**The logic-power run stopped with the trapezoidal method.** With the larger logic the run of the
logic alone on transistors stopped at a clock edge (1.95 us at tt). It runs on Gear now, which
gives 1.3 uW and costs about 12 CPU-minutes more than the old run.

**A clone path with capitals loaded no logic.** ngspice lower-cases the d_cosim `.model` line, so
the image path no longer matched the file, and ngspice still exited 0. It also hung for good in
two of six runs with a missing image. The co-simulated benches copy the image into their run
folder under a lower-case name, run ngspice with its input from /dev/null, and stop at the first
sign of a failed load in the log.

**A sine carrier was stepped over at one phase.** The re-trim deck runs with a 50 ns maximum
step, which is a whole number of 24 GHz periods, so the sine source was sampled at one phase and
OUTP fell only 14 mV after 160 ns of a +3 dBm carrier. The carrier is drawn point by point. At
about 17 CPU-seconds a nanosecond with the logic co-simulated, the sample's settled pull-down is
set up by two sinks that draw the pair's mean current step, measured in a 5 ns window of the
front end alone, and a 15 ns carrier then holds it while the attenuator turns off.

## Drawn core

The attenuator and the detector pair are drawn by `layout/draw_core.py` from the kit's PCells and
simulated from Magic's capacitance extraction, as `make layout` builds it. The other blocks stay
schematics.

**The pair's current fell by a third once the pair was drawn in 5 um fingers.** The common
centroid needs ten fingers a side, so the pair went from five 10 um fingers to ten 5 um fingers,
while the reference diode XMREF stayed one 10 um finger. The mirror then carried the narrow-width
shift of the pair's fingers, each side carried 3.3 uA instead of 5.2 uA (operating point at tt),
the trip-level responsivity at tt fell from 680 to 472 mV/mW on the schematic, and the first trip search on the drawn views read -12.38 dBm against -17 to -13 dBm.
XMREF is now two 5 um fingers, the pair's own geometry, and the responsivity is back at
675 mV/mW (the detector bench's earlier trip-level window, `signoff sim` at tt, outside CI). The
trip on the extracted views is -14.10 dBm (`trip` at tt, commit 98ed666, and the same in the CI run of commit 8dd8687).

**A +3 dBm sample in the off state was absorbed past 1 dB after extraction.** The first
extraction read -1.154 dB at ss_hot, against -0.904 dB on the schematic (`offstate`). Taking
capacitors out of the extracted netlist one group at a time showed where it came from: RFIN to N1
and RFIN to T2M (3.9 fF each, across the interdigitated strips of XMT2R and XMT2A) gave 0.13 dB,
RFIN to ground (3.4 fF) 0.07 dB and the gate nets 0.03 dB. The extra capacitance at the input
lets Lin lift the off-state swing further, and the input junctions conduct longer. Three attempts
were recorded at ss_hot. Opening the T 2 dB shunt arm in the off state made it worse (-1.22 dB).
One via per drain strip instead of a column, and no ground strap under the RFIN pad, gave
-1.13 dB. Lin from 240 to 200 pH gave -0.93 dB, and -0.99 dB on the finger-by-finger netlist
below, for 0.03 dB more insertion loss and an RMS error at ss_hot of 0.50 instead of 0.47 dB.
The first two changes stay in and Lin is 200 pH.

**Magic's finger-by-finger netlist and the kit's multi-finger device disagree.** Magic extracts
each finger as a device of its own. The kit's model card expects a multi-finger device as one
instance with ng and total junction areas, which the extractor must supply. The two forms are not
equal in PSP. In a bare test at tt, four 2.38 um fingers with gate fed through 24 kOhm pass
0.30 mS at 24 GHz when off, and the same switch as one device with ng = 4 passes 0.40 mS, while
their on-state admittance agrees within 0.1 %. In the attenuator bench at tt the finger-by-finger
netlist gives 7.02 dB of insertion loss and 71.4 dB of isolation, the joined one 6.93 dB and
80.6 dB. `make layout` joins the fingers (`diecal/fingers.py`), because that is the form the
model was fitted for, and it halves the run time of the RF benches (the detector bench at tt
took 103 CPU-seconds finger by finger and 48 joined). The off-state reflection, the closest row,
was also run on the finger-by-finger netlist and holds there (-0.99 dB at ss_hot).

**The schematic stated devices that were not drawn.** Widths such as 28.6 um with 12 fingers
can't be drawn on the 5 nm grid, so the schematic now carries the drawn widths (28.56 um), and the
estimated wire loads are gone, because the extraction supplies the wiring and LVS refuses ideal
capacitors. On the schematic this moved the RMS error at ff_cold from 0.37 to 0.49 dB.

**The cascodes' top ends lay beyond the latch-up rule's reach.** With the tie row under the pair
as the detector's only substrate tie near them, the top 3 um of both cascodes lay more than the
20 um of rule LU.b from a tie, 23.0 um at their far corners (`diecal/ties.py` on the detector as
drawn without the tie). The kit's KLayout deck does not show it, because its LU.b flags only an
N+ Activ shape that no grown tie touches at all. A tie now runs across the cascodes' top ends,
between their gate bars and the loads, joined at both ends to the filter plates' ground strap on
Metal5. The farthest N+ Activ is 15.26 um from a tie, `make layout` fails on any part beyond
20 um, and each output gained 0.5 fF to ground in the extraction (Magic's, at commits c2ac3ff
and bf34304).

## Crossed corners

Each block's shortest bench was run once outside CI at four crossings of the ranges that the
locked corners miss, with `signoff sim` on commit 28860ee (schematic): ss_cold_hv (ss, 1.32 V,
-40 C, wcs), ff_hot_lv (ff, 1.08 V, 85 C, bcs), ss_passive_bcs (ss, 1.08 V, 85 C, bcs) and
ff_passive_wcs (ff, 1.32 V, -40 C, wcs). The benches were atten_sp, bias_loop, bias_start,
bias_enable, offstate, comparator_tran, comp_noise, trim_levels, trim_settle, detector_noise and
calibration at all four, and detector at ff_hot_lv and ss_passive_bcs. channel, trip, offset,
powerdown and ramp_enable were not run there.

| Bench | ss_cold_hv | ff_hot_lv | ss_passive_bcs | ff_passive_wcs |
|---|---|---|---|---|
| atten_sp rms_error (dB) | 0.29 | 0.29 | 0.43 | 0.41 |
| atten_sp insertion_loss (dB, stretch) | 5.75 | 7.49, missed | 8.45, missed | 5.37 |
| offstate reflected_db at +3 dBm | -0.43 | **-1.33, missed** | -0.94 | -0.75 |
| comp_noise (uV) | 91.0 | 148.1 | 154.5 | 89.5 |
| trim_settle (mV) | 0.095 | 0.049 | 0.030 | 0.098 |
| detector_noise (uV) | 145.6 | 156.4 | 156.5 | 143.8 |
| detector vdiff_mv at 0 dBm | | 66.8 | 52.6 | |
| calibration (cycles, code checked) | 19 | 17 | 18 | 17 |

Every other row of those benches held (isolation, bias_stability, bias_ok_supply, bias_enable,
offstate_trim_shift, comparator_decisions and the trim levels).

**A +3 dBm sample in the off state is absorbed past 1 dB at ff_hot_lv.** The off switches at
RFIN, XMT2R and XMT2A, conduct on the negative peaks: A_IN swings from -0.81 to +1.08 V and their
gates follow about half of it, and the fast process at 85 C has the lowest threshold. They
dissipate 165 and 129 uW of the 526 uW delivered. The reflection is -0.96 dB at +2 dBm and
-1.33 dB at +3 dBm, while the trim shift stays at 0.0001 mV. Turning the shunt arms off in the
off state made it worse (-1.83 dB). The smaller input coil of the drawn core gives -1.27 dB
(section Drawn core). A 40 fF capacitor from each of the two gates to RFIN, so that the gates
follow RFIN and the channels stay off on the negative peaks, left it at -1.34 dB (`offstate` at
that corner with `--schematic`, on commit 7f1b0f6 with the two capacitors added, not committed),
so the loss is in the drain junctions to the substrate rather than in the channels. After these
three attempts the case stays listed in `signoff/pending` with its best figure. A cure needs
another input stage, such as a series capacitor and a DC bias on RFIN, which is not made.

**The enable bench's count of BIAS_OK rises left a residue.** At ss_passive_bcs it read
1.1e-16 faults, which the sign-off reports as a miss, because the count was a mean times a
length. It is rounded now.

## Model

**The comparator's noise referred through the offset probe read 17 mV.** The offset bench first
took the decision noise from its own probe comparator, referred to the source behind the probe's
copy of the detector load and filter. Above the 2.6 MHz pole of that copy the gain from the source
falls, so the comparator's own noise referred to it grows without bound, and the window's weighting
does not stop it (17.2 mV in a two-sample `offset` run at tt, 85 C and 1.08 V while the bench was written; that version was not committed).
A second comparator from plain sources now gives the noise, as `comp_noise` does. In the probe's
phase it slowed the bisection by a third, so it sits in a third phase of the same run (12.6 s a
sample against 17.1 s).

**The gate sweep took 2.5 minutes.** Each operating point of the front end needs gmin stepping,
because the first Newton step finds the node between the two bars of each extracted load
singular, so 41 separate points took about 3 s each. One DC sweep of a single current source from
one detector gate to the other takes under a second, and it also leaves the shared bias node
still, since no net current flows into it.

**A noise analysis printed zero.** ngspice's `noise` returned an output noise of 0 with no error
when its input source had no AC value, and the RF source of the front-end testbench had none. It
has `ac 1` now, which no transient sees. A `save` list also empties the noise plots, so the
noise runs save everything.

**The model's trip is 0.30 dB above the transistor trip at tt** (-13.80 against -14.10 dBm,
`trip` at tt on the extracted core). The model takes the detector as quasi-static, from the DC
curve of OUTP against its gate, and ignores the comparator's residual turnover after trim (about
0.2 mV, 0.04 dB). What is left is within the 0.5 dB of the specification, so the model was not
tuned.

**The noise bias point was lost at -40 C.** The first clean-clone run with the model (commit
b851066) lost 21 of the 30 offset samples at -40 C and 1.08 V, and ended SIGNOFF FAIL. The
comparator's drains fall so steeply with the clock level when cold that a 5 mV DC sweep of the
clock, read by linear interpolation, missed the 150 mV drain target by over 10 mV, and the bench
stopped as it must. A second sweep of 0.1 mV steps over the 10 mV around the first reading finds
it at every condition (commit ea1d804).

**LVL = 3 trips above LVL = 4 at ss_hot.** The model's trip of each state, from the attenuator's
step errors, has the 3 dB state 1.24 dB high at ss_hot, because the 1 dB and 2 dB T sections
attenuate 0.50 and 0.69 dB too much there (`atten_sp` at ss_hot, CI run of commit ea1d804). The
RMS error over the states stays at 0.50 dB, inside its 0.6 dB row, but the levels are not
monotonic at that corner. The stretch row `state_trip_error` (0.5 dB) shows it, and no fix was
tried.

**The routed logic clocks each register from its own inverter.** `rtl/diecal_ctrl.sv` clocks every
register from one sg13g2_inv_4 behind the clock gate, and the netlist of `make rtl` keeps it. The
stock OpenROAD flow rebuilds the clock tree with one inverter a register (28 copies), and
keeping the shared one with `set_dont_touch` stopped clock tree synthesis with ODB-0370. The
routed logic still meets setup and hold at both corners. OpenSTA puts its power near 2.0 uW at
typical, against 0.87 uW simulated on the `make rtl` netlist, which has neither a clock tree nor
port buffers, so the monitoring power would be about 27.7 uW rather than 26.6 uW if the routed
logic were used.

**A coarser step left the probe's latch balanced.** To save CPU time, the offset bisection's
transients were allowed steps of up to 1 ns instead of 100 ps. In the clean-clone run of commit
35bcf6f three samples of 120 stopped because the latch's two nodes sat at 0.667 V each 40 ns after
a 1.6 mV decision: with large steps the solver stayed on the latch's unstable balance point, which
no physical latch holds. The steps are back at 100 ps. The saving comes instead from the clock edge
at 5 ns rather than 20 ns, since the probe is static until then, and from eight decisions rather
than ten (0.06 mV of resolution, under half the comparator's noise). Over 20 samples at 85 C and
1.32 V the offsets moved by 0.03 mV at most.


## Trip over temperature

**A power law of the detector current cannot centre both ends.** With an ideal detector current
of 1 uA·(T/300 K)^m in place of the bias output, the model at tt (`signoff sim ... model --corner tt
--at temp=-40,85` on the extracted core, before the shaped bias was built) gave a trip drift of
-0.31 and +0.74 dB at m = 2.5, +0.06 and +0.53 dB at m = 2.9, +0.33 and +0.37 dB at m = 3.2 and
+0.61 and +0.21 dB at m = 3.5, at -40 and 85 C. The square law's m = 2.5 leaves the 85 C end
out, because the pair's inversion coefficient doubles over the range and the response falls
short of the exponential law at the hot end. Both ends sit above 27 C at the best exponent, so
the trip's curve over temperature is bowed and m = 3.2 only balances the two ends.

**The PTAT current was nearly flat at the hot end.** The 4 um nMOS pair of the PTAT core changes
its current by 39 % over 0.6 V of drain voltage, which added 17 mV to the PTAT voltage, and at 85 C
the long low-threshold devices sit at only 77 mV of VGS, so XMN2 fell into triode and the current
rose only 2 % from 27 to 85 C (scratch deck of bias, detector and detector bias, tt). A stacked
diode and a cascode five times wider now hold XMN2's drain at XMN1's.

**The squaring loop's output was 53 % high.** XMC sat at 0.7 V of drain voltage against 0.14 V on
XMD. A stacked-diode cascode on XMC fixed it.

**The output settled slowly.** With a 0.1 uA diode and a 10:1 mirror of 8 um length, the detector
current took 7.4 us to settle to 0.5 % at ss_cold. A 0.2 uA diode and a 5:1 mirror bring it to
4.3 us, under the 8 us that the logic waits after BIAS_OK (`detector_bias_start`, schematic).

**Holding the output until the reference was ready broke the channel's operating point.** With
EN high at ss_cold the calibration deck found no operating point, so the output mirror is held by
EN alone. For 2 to 3 us after EN, before the reference check passes, the detector can see up to
five times its current, which BIAS_OK does not see because it waits for that check too.

**Floating nodes and leakage in power-down.** A footer under every nMOS source cut the block's
power-down current at ff and 85 C from 129 to 8.4 nA, because the long low-threshold nMOS leak
strongly at zero VGS. The nodes between the stacks then floated and the operating point with EN
low failed at ss_cold, so the footer node and the nMOS gates are pulled to VDD in power-down. The
threshold device's gate tunnelling drew about 5 nA while Z was held low, so Z is held at VDD.

**The start-up injector stopped a run.** A 0.5/0.5 um injector stopped `bias_start` at tt with
"timestep too small" about 1 ns after EN. It is 0.3/4 um now.

**Mismatch of the shaped current.** The first core gave 11.6 % sigma at -40 C. A larger pair and
long pMOS mirrors bring it to about 6 % (three fixed seeds, `detector_bias_start` at -40 C), about
0.26 dB of trip spread between samples, which the trim does not remove.

**The built block needed a larger exponent than its first setting.** At m = 2.7 (R2 with a 0.4
rsil share) the model's trip drift at tt was -0.15 and +0.61 dB at -40 and 85 C. With R2 all rppd
the block gives m near 3.1 and the drift is +0.29 and +0.42 dB (`signoff sim signoff/diecal.toml
model --corner tt --at temp=-40,27,85`, extracted attenuator and detector). The hot end of the law
still depends on process: at the first setting the current rose 1.54 times from 27 to 85 C at ss and 1.88 times at ff,
against 1.62 at tt, most likely because XMC and XMD approach triode with H near 46 mV at 85 C.

**The detector noise at 85 C took the residual past its budget.** With m = 3.2 the pair carries
about 8.5 uA a side at 85 C, and the detector output noise at ss_hot rose to 201 uV (estimate
from .noise, model bench, extracted detector with 2 kOhm gate resistors), which put the residual
in use at 3 sigma to 1.23 mV against 1.2 mV. The gate resistors' share of that noise is about
half, so they were halved to 1 kOhm, drawn at twice the width with the same length so that the
drawn ends stay where they were. On the schematic this gave 186 uV and 1.19 mV at ss_hot. The
model's gate sweep then injects 40 uA to keep its 40 mV span at the gates.

**Gating the trim DAC's switches in power-down saved little.** At ff and 85 C each detector load
carried about 0.31 uA with EN low. Every steering and dump switch drive is now a NOR with ENB,
which took the power-down current from 2,042 to 1,970 nA (`powerdown` at ff_cold, 85 C, schematic
DAC, extracted detector). The loads still carry 0.28 uA each (OUTP and OUTN sit 8.4 mV below VDD
in the same run), so most of it is the subthreshold leakage of the 50 um pair and cascode
devices with their gates at 0 V, not the DAC. A header switch between VDD and the loads would
remove it, at the cost of a series device in the drawn detector.

## The 57 to 64 GHz channel

### Shared logic and the dual calibration

**The dual logic bench could not see an unknown output.** cocotb 2 prints an unknown bit as X or
Z, and the first two-channel tests counted only a lower-case x or z, so `dual_unknown_outputs`
read 0 whatever the netlist drove. They now count every bit that is not 0 or 1, also on the
edges while the logic is powered down.

**The dual co-simulation image hung ngspice.** The first shim gathered the 41 outputs of the
two-channel logic into one vector. Icarus's shim in d_cosim keeps each port's value in one 32-bit
word, so a deck of the image alone ran past 120 s without finishing, where the single image takes
0.1 s, and the first dual calibration spent over 10 CPU-minutes short of 0.1 us. The outputs now
take two ports, the trim words (14 bits) and the other lines (27 bits), which d_cosim lists one
after the other. The same shim also had a 17-bit input vector with its lowest bit unread; it has
16 bits now. `tests/test_calibration_dual.py` runs the image alone with CMP1 high and CMP0 low and
expects codes 127 and 0, so a swapped vector shows.

**The dual logic stops on transistors during its search.** Run alone on transistors as the single
logic's power run does it (search at 10 MHz, then 1 MHz cycles), the two-channel netlist stopped
with "timestep too small" at a falling clock edge of the search: at 1.15 us on KLU and 1.25 us on
Sparse at tt, after about 5 CPU-minutes each, and at 0.65 us with 5 ns clock edges. So its share of
the monitoring power comes from a run that starts in monitoring. Icarus runs the same netlist under
its SPICE names until DONE, and every flip-flop gets its output and, at the inverse level, its
master latch as initial conditions with the clock low, where the master holds. One 1 MHz cycle
settles and the next is averaged. Run this way, the single logic gives 1.316 uW at tt, as its full
run did in the CI run of 1b77c77 (1.316 uW), and its first cycle after the start reads 1.2 % high,
which is why that cycle is left out. One averaged cycle is enough, because the three cycles of the
single logic's full run in that CI run differ from their mean by at most 0.012 %. The held-state
runs take 80 CPU-seconds for the single logic and 114 for the dual one at tt, against about 10
CPU-minutes for the single logic's full run, so the 24 GHz power row now takes its logic share
from a held-state run too, and the full run is no longer part of the bench.

**The dual calibration cost 7 CPU-minutes a corner.** At ff_cold the run to DONE took 262
CPU-seconds, the 2.6 us of monitoring after it 61 and each of the four held-line checks 27. KLU
brought these to 182, 38 and 22 with the same codes, decisions and DONE time. The check at the
final code itself is left out, because only the codes beside it decide whether the code cancels
the offset within one step. The run stops 2.6 us after DONE, two comparator decisions later, and
at tt the analog power is averaged over one cycle, because the four cycles that the single channel
averages agreed within 0.0002 uW in the first dual run at tt (55.2573 to 55.2575 uW, commit
0e0702a). That saves 4 us of the whole circuit at tt.

The dual calibration from `signoff sim signoff/diecal.toml calibration_dual` at each corner, with
the attenuator and the detector pair extracted and every other block, `atten60` among them, from
its schematic:

| Corner | Commit | DONE after EN | Codes, 24 and 60 GHz | CPU-minutes |
|---|---|---|---|---|
| tt | 857d289 | 18.0 cycles | 64, 64 | 8.0, of which 2.2 for the logic's power |
| ss_cold | 6be69ad | 20.0 cycles | 64, 64 | 4.1 |
| ss_hot | 6be69ad | 19.0 cycles | 64, 64 | 4.0 |
| ff_cold | 0e0702a | 17.0 cycles | 64, 64 | 4.8 |

Each code has CMP low one code below it and high one code above it on its own comparator. At tt
the monitoring power of both channels and the logic is 57.11 uW: 55.26 uW of the two front ends
with their own bias and detector bias, from the whole-circuit run, and 1.85 uW of the dual logic
from the held-state run. The front ends' figure includes the bench's bridge inverters, as the
single channel's 27.65 uW does. The two front ends are the same blocks with no mismatch drawn, so
with no RF both sit at code 64 with the same output. The CPU-minutes are user and system time of
the whole `signoff sim` run, on the shared eight-core machine.


## 57 to 64 GHz model, trip and off state

The 60 GHz model, trip and off-state benches are the 24 GHz ones with a band option
(`--band 60`), and the 24 GHz decks are unchanged. The model takes the trip from the same
equations as at 24 GHz: the S-parameters from RFIN to the termination node, terminated by the
termination's own impedance, then the gate's share of the termination voltage and the detector's
DC curve. At 60 GHz the step-up places coils and a capacitor between the attenuator and TERM, so
the S-parameters are taken on the front end itself, with XRterm taken out and port 2 in its
place, and the step-up, the detector at its own bias and the rest of the front end in place.
On the first cut a direct AC run of the whole front end gave the same gate voltage at 60 GHz as
the model's product of gain and gate share (0.1022 of the source's open-circuit voltage, tt).
The trip bench brackets the model's trip and confirms it as at 24 GHz, with the band's 2 ps step
and prewarped source. The off-state bench keeps 16 points a carrier period with the source
prewarped for that step, and runs the schematic attenuator only, since `atten60` is not drawn, so
it has one form instead of the joined and finger-by-finger forms of 24 GHz.

On the step-up front end (schematic attenuator and step-up, extracted detector) the benches give:

| Figure | tt | ss_cold | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|
| Trip at 60 GHz, reference state, dBm | -14.24 | -12.22 | -10.84 | -15.29 | `model60`, model |
| Trip spread over 57, 60 and 64 GHz, dB | 1.43 | 0.71 | 1.99 | 0.82 | `model60`, model |
| Trip at 60 GHz, reference state, dBm | -14.54 | | | | `trip60`, transistors |
| Reflected share of +3 dBm, off state, dB | -0.65 | -0.31 | -0.78 | -0.65 | `offstate60`, transistors |
| Trim shift from +3 dBm, off state, mV | -0.0001 | -0.0001 | -0.0001 | -0.0002 | `offstate60`, transistors |

The tt runs and the ss_cold off state are from commit 1cb539e, the rest from commit e881096, whose
benches and circuits are the same. The model's trip is 0.30 dB above the transistor trip at tt,
as at 24 GHz.

**The 60 GHz trip drifts +1.22 dB at 85 C.** The model's trip in the reference state at tt moves
by -0.09 and +1.22 dB at -40 and 85 C against 27 C (`model60` at tt, commit 1cb539e), against
+/-0.5 dB. The termination gain falls by 1.40 dB from 27 to 85 C and rises by 0.85 dB at -40 C,
twice the 24 GHz attenuator's change, because the switches' resistance is a larger share of every
arm at 60 GHz. The shaped detector bias was fitted to the 24 GHz channel and gives the detector's
part as +0.80 and -0.23 dB, so it can't cancel the larger swing of the 60 GHz path. With the first
cut's plain 50 Ohm termination the drift was -0.13 and +0.98 dB (commit 4d5073d), so the step-up
adds about 0.24 dB at 85 C. A larger exponent does not help. With an ideal detector current of
1 uA·(T/300 K)^m in place of the detector bias (a scratch copy of the front end, `model60` at tt),
m = 3.1 gives -0.14 and +1.21 dB, close to the built bias, and m = 3.8 gives +0.51 and +0.98 dB.
The cold end rises three times faster than the hot end falls, so no power law meets the row at both
ends. The hot end of the 60 GHz path's loss must come down in the front end, and the row is pending.

**A 1.2 ps step read the transistor trip 0.14 dB high.** The first `trip60` run at tt stepped the
carrier at 1.2 ps and found -14.40 dBm (commit 0c94ef0). The trapezoidal rule answers a source at
f as the circuit would answer a slightly higher frequency, which the tuned step-up turns into a
smaller detector current. With the band's 2 ps step and a source prewarped to cancel the warping,
the same bench finds -14.54 dBm (commit 1cb539e), and the model's error grows from 0.15 to 0.30 dB.
On the off state the prewarped source moved the reflection by 0.007 dB at tt (run by hand from
the bench's deck).

**The confirmations took two thirds of the trip bench.** At 1.2 ps one confirmation (a 10 ns
check window and the comparator's read) stopped on its decision 15.4 ns after the edge at tt and
took 263 CPU-seconds, and the whole bench took 13.6 CPU-minutes (commit 0c94ef0). The 2 ps step,
3 ns predicting windows and search decisions stopped at the decision watch bring it to
5.5 CPU-minutes (commit 1cb539e), of which the two confirmations take 3.7.

## 57 to 64 GHz front end

The 60 GHz front end `diecal_afe60` keeps Lin (70 pH) and `atten60`, and replaces Lout and the
plain 50 Ohm termination with a step-up into a termination of about 194 Ohm at TERM. The
detector, trim DAC and comparator are the 24 GHz cells.

| Part | Value | Purpose |
|---|---|---|
| Xlaout, A_OUT to VSS | 76 pH coil, Q 15 at 60 GHz | resonates the attenuator's output capacitance |
| XCstep, A_OUT to TERM | cmim 4.57 x 4.57 um, 32 fF | series arm of the step-up |
| Xlterm, TERM to VSS | 60 pH coil, Q 15 at 60 GHz | tunes out the detector input |
| XRterm, TERM to VSS | rppd 1 x 3.62 um, 1.0 kOhm | termination, with the coil's loss and the detector's input in parallel |

The `atten60_sp` bench now measures the attenuator into this load. Its two-port runs from RFIN
to TERM with Lin, `atten60`, Xlaout and XCstep, with a 50 Ohm port in place of everything from
TERM to ground. A copy of that termination (Xlterm, XRterm and a biased detector) on its own
node gives its admittance at every point, and each state's S-parameters are terminated with it.
Its insertion loss is the available power at RFIN over the power that reaches the termination's
conductance, so it contains Lin, the attenuator, the shunt coil at A_OUT and the mismatch, while
the loss in Xlterm and in the detector's input counts as termination, since it sets the gate
voltage just as the rppd does. The RMS error and isolation are read the same way. From the
`atten60_sp` runs of commit 3c98be3 (schematic `atten60`, extracted detector):

| Corner | Termination (Ohm) | Gate share | RMS error (dB) | Isolation (dB) | Insertion loss (dB) | Off-state S11 (dB) |
|---|---|---|---|---|---|---|
| tt | 194.7 | 0.918 | 0.33 | 82.1 | 12.37 | -0.198 |
| ss_cold | 199.9 | 0.926 | 0.21 | 82.8 | 13.96 | -0.193 |
| ss_hot | 201.3 | 0.925 | 0.37 | 84.5 | 15.99 | -0.186 |
| ff_cold | 187.2 | 0.907 | 0.43 | 79.8 | 10.31 | -0.216 |

The step-up from A_OUT to TERM is 6.1 dB at 60 GHz (tt), from an ac analysis of the RF path
outside the benches.

**A 60 GHz window costs 10 CPU-seconds a nanosecond.** We timed a 10 ns carrier window at
-9 dBm, written by `afe.deck` with the 60 GHz band on the first-cut front end (commit 0a1a43e,
tt, schematic with the extracted detector), at 1.2 ps and 14 points a period as the 24 GHz
windows step. The operating point took 3.2 CPU-seconds and the window 98.8, so 9.9 CPU-seconds
a nanosecond (0.165 CPU-minutes), against about 3 at 24 GHz. The 2 ps step with a prewarped
source (below) costs about 0.6 of 1.2 ps.

**The detector's input is 92 fF, not 35 fF.** An ac analysis of the biased extracted detector
reads 92.5 fF with 1.18 mS across it at 60 GHz (tt), 29 Ohm of reactance, and a gate share of
0.918. The R and C in parallel then never look like more than 14 Ohm in series, so an L-section
of Lout and the detector's own capacitance can't reach 50 Ohm. On the first cut the gate saw
0.102 V per volt of source at 60 GHz against 0.205 V at 24 GHz in `diecal_afe`, which would put
the trip near -8 dBm.

**A series coil between the two capacitances lost a quarter of the power.** The attenuator's
output looks like 51 Ohm with 88 fF across it (tt), so any series arm sits at about 5 to 13 Ohm,
where a Q 15 coil loses much of the power. We cascaded the attenuator's S-parameters at A_OUT
and the detector's admittance, both from ngspice at the four corners, with ideal coils, resistors
and capacitors in a scratch script, and searched each network for the largest gate voltage with
the termination at 200 Ohm or less and at most 0.35 dB of RMS error at every corner (gate volts
per source volt at tt, insertion loss as above):

| Network | Termination (Ohm) | Gate (V/V) | Insertion loss (dB) |
|---|---|---|---|
| first cut, Lout 105 pH into 50 Ohm | 47 | 0.102 | 12.8 |
| series coil, shunt coil at TERM | 200 | 0.194 | 13.5 |
| shunt coil at A_OUT, series coil, shunt coil at TERM | 200 | 0.207 | 12.9 |
| shunt coil at A_OUT, series cmim, shunt coil at TERM (built) | 194 | 0.218 | 12.4 |

The last was then confirmed in ngspice with the kit's cmim and rppd (0.2177 V/V).

**The step-up can't place the trip at -15 dBm within 200 Ohm.** The coil at TERM carries the
gate's reactive current, and at Q 15 its loss alone is about 2.3 mS, with 1.2 mS more in the
detector's input, so the rppd can only add about 1 mS below 200 Ohm. The channel's own levels put
the trip near -14.55 dBm at tt (below), inside -17 to -13 dBm but short of its middle. Raising the
termination to 250 Ohm would give 0.237 V/V, about -15 dBm, outside the planned 150 to 200 Ohm.

**The insertion loss stays over its stretch row.** The reference state reads 12.37 dB at tt
against 12 dB. Even a lossless network would leave 11.87 dB, the attenuator's own maximum
available gain at A_OUT with Lin (tt), so the remaining 0.5 dB is the shunt coil at A_OUT and
the mismatch over the band. The row stays open until `atten60` itself loses less.

**The trapezoidal rule detuned the step-up.** The rule answers a source at f as the circuit
would answer tan(pi f h)/(pi h), 1.7 % high at 14 points a period. The broad 24 GHz path hardly
sees it, but the tuned 60 GHz step-up does: the detector's current step at -9 dBm (tt, mean
over 2 to 5 ns) read 2.42 uA at 0.6 ps, 2.32 uA at 1.2 ps, 2.17 uA at 1.6 ps and 1.94 uA at
2 ps, close to what the warped frequency predicts from the network's ac response. The 60 GHz source is therefore
set to atan(pi f h)/(pi h), 57.4 GHz at 2 ps, so that every linear part answers as at 60 GHz.
With that, the current steps at 2 and 2.4 ps came within 1.5 % of those at 0.6 ps at -21, -9
and 0 dBm, and 3 ps within 0.9 % (means over 1 to 3 ns):

| Step (ps) | -21 dBm (uA) | -9 dBm (uA) | 0 dBm (uA) |
|---|---|---|---|
| 0.6 | 0.1500 | 2.430 | 19.48 |
| 2.0 | 0.1482 | 2.428 | 19.50 |
| 2.4 | 0.1478 | 2.431 | 19.54 |
| 3.0 | 0.1511 | | 19.65 |

The windows of the table were written by `afe.deck` on commit 3c98be3 at tt, outside the
benches. On the built front end, two 3 ns windows at -9 dBm in one deck (tt) took 42 and 36
CPU-seconds at 1.2 ps, 26 and 20 at 2 ps and 19 and 23 at 2.4 ps. The gain from 2 to 2.4 ps is
smaller than the spread of CPU time between runs on the shared machine: the `channel60` runs at
2.4 ps took 9.3 against 8.3 CPU-minutes at tt and 8.4 against 7.9 at ss_hot (commit d672d2f,
the same decisions). So the band steps at 2 ps, the more accurate of the two.

**The channel bench at 60 GHz took 16.9 CPU-minutes at ss_hot and over 20 at tt.** The first
`channel60` runs (commit 3c98be3, 1.2 ps steps) spent 5 to 6 CPU-minutes on the search and the
5 ns predicting windows and the rest in the check windows, and the tt run reached its 20-minute
limit in its last case. Three changes brought it down without moving a decision. The source is
prewarped and steps at 2 ps (above). The predicting windows are 3 ns with their mean from 1 ns,
because at -9 dBm the mean over 1 to 3 ns came within 0.04 % of the mean over 2 to 5 ns (tt,
0.6 ps). The search's decisions stop at the decision watch, which gave the same codes, decisions
and levels at ss_hot in half the time. The check windows are those of the 24 GHz bench. A quiet
case at ss_hot still runs to its full read, because the low latch node passes 0.4 of the supply
only about 25 ns after the edge.

**The forced 0 dBm level overstated the detector output.** The current steps read from the quiet
output at 0 dBm would hold OUTP 0.74 V under VDD at tt and 1.07 V at ff_cold (947 mV of fall),
where the cascode no longer holds the pair's drain. The bench therefore runs one more 3 ns window
at 0 dBm from that forced level and forces the steps read there. Those can only be smaller, so
the fall they hold is at most the settled fall, and the first level bounds it from the other side
(563.9 against 579.1 mV at tt, 240.8 against 243.8 mV at ss_hot).

From the `channel60` runs of commit 489abf0 (schematic, extracted detector), each case decided
from its predicted settled output:

| Corner | Cases | Smallest margin (mV) | Wrong decisions | Detector output at 0 dBm (mV) | CPU-minutes |
|---|---|---|---|---|---|
| tt | RF off, -9 and -21 dBm, -9 dBm at 15 dB | 15.54 (-21 dBm) | 0 | 563.9 | 8.3 |
| ss_cold | -9 and -21 dBm | 17.19 (-21 dBm) | 0 | 441.0 | 8.6 |
| ss_hot | -9 and -21 dBm | 13.19 (-9 dBm) | 0 | 240.8 | 7.9 |
| ff_cold | -9 and -21 dBm | 14.61 (-21 dBm) | 0 | 906.5 | 7.6 |

Interpolating the settled levels at -21 and -9 dBm in milliwatts, as the trip bench does, puts
the trip at -14.55 dBm at tt, -12.52 dBm at ss_cold, -11.22 dBm at ss_hot and -15.75 dBm at
ff_cold. These are estimates from the channel's levels, not from the trip bench. The four runs
took 32.4 CPU-minutes together, against the 6 a corner we aimed at. The search and its predicting
windows take about 2 CPU-minutes a corner, and each check window with a carrier 1.8 (tt) to 2.7
(ss_hot), since it runs 10 ns before the edge and up to 25 ns after it. CPU time also moves by
up to a third between runs on the shared machine: ss_cold took 5.8 CPU-minutes at commit 36afbd4
and 8.6 at 489abf0, which adds one 3 ns window of about 30 CPU-seconds.
