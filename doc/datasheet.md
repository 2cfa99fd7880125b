# Diecal datasheet

Diecal watches the 24 GHz transmit output of a radar sensor chip through a coupled sample and
raises ALARM when the sample is above a programmed level. A dual-band part has a second channel
of the same kind for its 57 to 64 GHz output on the same logic (section 57 to 64 GHz channel). The level is set in 1 dB steps by a
4-bit attenuator in front of a square-law detector, so the detector and the comparator always
work at one trip of 20 mV. At every enable the channel turns its attenuator off, which isolates
the detector from the transmitter, and trims the comparator offset by a rounded 7-bit search.
The same off state makes the attenuator a reflective open to the coupler while the channel is
idle. Every figure here names the run that made it. The attenuator and the detector pair are
drawn, and every figure that involves them comes from their extracted layout, while the coils,
the trim DAC, the comparator, the bias and the logic are schematics. A model of the channel,
fed by block simulations at each corner, gives the trip over temperature and the residual
offset after trim.

## Pins

| Pin | Direction | Description |
|---|---|---|
| RFIN | input | Coupled transmit sample, 50 Ohm |
| VREF | input | Reference voltage, 0.6 V, sets every bias current through an on-chip 300 kOhm |
| CLK | input | 1 MHz clock |
| EN | input | Enable, high to calibrate and monitor; low powers the channel down |
| RETRIM | input | High to repeat the calibration periodically while monitoring; low for one calibration at enable |
| RETRIM_PERIOD[1:0] | input | Re-trim period: 0, 1, 2 and 3 select 64, 256, 1,024 and 4,096 cycles |
| LVL[3:0] | input | Programmed level, 0 to 15 dB above the reference-state trip |
| DONE | output | High while monitoring; low during power-down, calibration and every re-trim |
| ALARM | output | High while the sample is above the programmed level, registered every cycle |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Operation

With EN low the bias is off, the logic's clock is gated, the comparator is held in reset and the
attenuator is off. When EN rises, the bias starts and raises BIAS_OK once its reference current
is past half its nominal value, VDD is past about 1.0 V and the detector bias has started (its
output past about a fifth of its 27 C value). The detector bias sets the pair's current to 5 uA a
side at 27 C and raises it with temperature, about as T^3.1, so that the trip holds over
temperature, while the trim DAC and the threshold leg stay on the VREF reference. The logic leaves reset two cycles
later, waits 6 cycles for the bias and the detector outputs to settle, and then runs seven
search decisions with the attenuator off and the threshold leg disabled. During the search one
extra DAC unit (half a step) sits on the replica side, so the search rounds to the nearest code.
DONE rises 15 cycles after the reset is released, the attenuator takes the state given by LVL,
the threshold leg switches into the replica side and the comparator result is registered onto
ALARM once a cycle.

| Phase | Cycles at 1 MHz | Attenuator | Threshold leg |
|---|---|---|---|
| Bias start, until BIAS_OK | 2.2 to 5.2 us | off | off |
| Reset release | 2 | off | off |
| Settle wait | 6 | off | off |
| Search | 7 | off | off |
| Monitor | every cycle | LVL state | on |

The time from EN to DONE depends on the bias start-up. The `calibration` bench of the CI run of
commit d7a5d71 (extracted core, logic co-simulated) gives:

| Corner | EN to BIAS_OK | Outputs settled (after EN) | EN to DONE |
|---|---|---|---|
| tt | 3.04 us | 3.5 us | 18 cycles |
| ss_cold | 5.13 us | 5.5 us | 20 cycles |
| ss_hot | 4.20 us | 4.8 us | 19 cycles |
| ff_cold | 2.18 us | 2.4 us | 17 cycles |

A new LVL is taken only after two equal consecutive samples on the falling edges of CLK, so a
level written from another clock domain takes effect one cycle later than a synchronous one, and
a word caught while its bits change is not applied unless the same word is seen on two edges in
a row. A drop of EN at any time returns the channel to reset, and nothing is stored across a
power cycle.

### Periodic re-trim

With RETRIM high the channel repeats its calibration while monitoring, once every period set by
RETRIM_PERIOD, so the trim follows the die temperature without the system cycling EN. When the
period has run out, the logic leaves monitoring on the next falling edge on which the
comparator reads no alarm, turns the attenuator and the threshold leg off, waits two cycles for
the detector outputs and runs the same seven search decisions as at enable. DONE is low and
ALARM keeps its last value while the channel is blind. The state given by LVL returns on the
ninth edge.

| Edge | Attenuator | Threshold leg | SEARCH | TRIM | DONE | ALARM |
|---|---|---|---|---|---|---|
| due edge, no alarm read | off | off | low | 64 | low | held |
| +1 | off | off | low | 64 | low | held |
| +2 to +8 | off | off | high | trial codes | low | held |
| +9 | LVL state | on | low | new code | high | registered again |

A re-trim that falls due while ALARM is high waits until ALARM falls, because the transmitter is
then over its level and the sample could exceed what the off attenuator is rated for. The two
cycles of wait put the first decision 2.5 us after the attenuator turns off, over 30 output time
constants at ss_hot, so a sample that arrives just before the re-trim has gone from the detector
outputs. The channel is blind for 9 cycles in every period:

| RETRIM_PERIOD | Period | Blind share |
|---|---|---|
| 0 | 64 cycles | 14 % |
| 1 | 256 cycles | 3.5 % |
| 2 | 1,024 cycles | 0.88 % |
| 3 | 4,096 cycles | 0.22 % |

RETRIM and RETRIM_PERIOD are synchronised on two falling edges each, and the period counter
restarts when RETRIM goes low, so they can be changed at any time. With RETRIM low the channel
behaves exactly as without the mode. The `logic_sim` bench checks each period, a re-trim
deferred by an alarm, EN, RETRIM and LVL changing during a re-trim and an offset changed
between two re-trims, on the RTL and on the gate-level netlist.

## Programmed level

Bit i of LVL selects the 2^i dB section of the attenuator (bit 0 the T 1 dB section, bit 3 the
Pi 8 dB section). For LVL = k the trip lies k dB above the reference-state trip, for example
-15 dBm with LVL = 0 and -5 dBm with LVL = 10. The control words are kept in
`circuits/atten_states.csv`, which the logic's decode follows and the attenuator, channel and
logic benches read:

| State | SER | REF[3:0] | ATT[3:0] | OFF |
|---|---|---|---|---|
| LVL = k, while monitoring | 1 | not k | k | 0 |
| off (power-down, reset, wait and search) | 0 | 0000 | 1111 | 1 |

For example LVL = 5 gives REF = 1010 and ATT = 0101, so the 1 dB and 4 dB sections attenuate
and the 2 dB and 8 dB sections take their reference paths.

## Characteristics

Every figure in this section comes from `signoff run signoff/diecal.toml` in the run of `.ci/run`
on a clean clone of commit b393121, over the corners tt (1.20 V, 27 C), ss_cold (1.08 V, -40 C),
ss_hot (1.08 V, 85 C) and ff_cold (1.32 V, -40 C), unless a row names fewer or names another run.
That run ended with exit 0, diecal SIGNOFF OPEN with only the items of `signoff/pending` open.
The source column says what was
simulated: the extracted attenuator and detector pair with every other block from its schematic
("extracted"), blocks on their schematics alone ("schematic"), the model fed by block runs at the
same corner ("model"), or the logic in Icarus and OpenROAD. Noise figures are estimates from
`.noise`.

| Parameter | tt | Worst over corners | Limit | Source |
|---|---|---|---|---|
| Trip power, reference state, 24 GHz | -13.97 dBm | tt only | -17 to -13 dBm | extracted, trip from predicted settled levels, confirmed 1 dB either side |
| Model trip against the transistor trip | 0.28 dB (-13.70 against -13.97 dBm) | tt only | at most 0.5 dB | model and extracted (same run) |
| Detector output drop, 0 dBm, reference state, settled (a bound from below) | 545 mV | 339 mV (ss_hot) | at least 20 mV | extracted |
| RMS amplitude error, 16 states, 22 to 26 GHz | 0.17 dB | 0.50 dB (ss_hot) | at most 0.6 dB | extracted |
| Insertion loss, reference state, 24 GHz | 7.0 dB | 9.0 dB (ss_hot) | under 6 dB (stretch, missed) | extracted |
| Isolation, off state, 24 GHz | 81.1 dB | 79.8 dB (ss_hot) | at least 30 dB | extracted |
| Comparator noise, input-referred | 120 uV | 143 uV (ss_hot) | at most 300 uV | schematic |
| Offset before trim, mean +/- 3 sigma, 30 samples | | -28.3 to 27.1 mV (85 C, 1.32 V) | within +/-35.4 mV | extracted, mismatch |
| Offset after trim with noise, mean +/- 3 sigma, 30 samples | | -1.38 to 1.36 mV (85 C, 1.32 V) | within +/-1.5 mV | model fed by the transistor samples, each with its own DAC |
| Calibration time from EN | | 20 cycles (ss_cold) | at most 40 cycles | extracted, logic co-simulated |
| Wrong alarm decisions, four function cases | 0 | 0 | 0 | extracted |
| Smallest alarm decision margin | 16.1 mV | 16.1 mV (tt) | at least 1 mV | extracted |
| Supply power while monitoring | 28.97 uW | tt only | at most 30 uW | extracted, logic co-simulated, and the logic alone on transistors (below) |
| Power-down current at 85 C | 536 nA | 2,551 nA (ff_cold) | under 500 nA (stretch, missed) | extracted, logic on transistors |
| Bias loop phase margin | 74.1 deg | 64.1 deg (ff_cold) | at least 60 deg | schematic |
| Logic bench, failed checks | 0 | | 0 | RTL and netlist in Icarus |
| Logic outputs unknown after reset | 0 | | 0 | RTL and netlist in Icarus |
| Logic setup slack, slow and fast corners, 5 % derate | | 17.9 ns | at least 0 | routed logic, OpenROAD |
| Logic hold slack, slow and fast corners, 5 % derate | | 0.113 ns | at least 0 | routed logic, OpenROAD |
| Logic routing and DRC violations | 0 | | 0 | routed logic, OpenROAD |

The project's own rows, from the same run:

| Parameter | Worst over corners | Limit | Source |
|---|---|---|---|
| Trim step, codes 63 to 65 | 0.753 to 0.763 mV | 0.675 to 0.825 mV | extracted detector, schematic DAC and bias |
| SEARCH shift | 0.377 to 0.382 mV | 0.3 to 0.45 mV | extracted detector, schematic DAC and bias |
| Threshold | 19.96 to 20.22 mV | 19 to 21 mV | extracted detector, schematic DAC and bias |
| Detector output noise, differential | 168 uV (ss_hot) | at most 180 uV (stretch) | extracted detector |
| Residual in use at 3 sigma | 1.14 mV (ss_hot) | at most 1.2 mV | model |
| Trip drift, -40 and 85 C against 27 C at tt | +0.29 and +0.42 dB | within +/-0.5 dB | model |
| Trip spread from 22 to 26 GHz | 0.76 dB (ss_hot) | printed | model |
| Trim DAC step error at the carries into bits 4 to 6, mean +/- 3 sigma | -2.35 to 1.75 LSB (-40 C) | within +/-0.5 LSB (stretch, missed) | extracted, mismatch |
| Superposition of the DAC's bit weights, every sample | -1.46 to 1.38 uV | within +/-0.5 uV (missed, listed in `signoff/pending`) | extracted, mismatch |
| DAC settling, 500 ns after a code, SEARCH or TH_EN change | 0.042 mV (tt) | at most 0.19 mV | extracted detector, schematic DAC and bias |
| BIAS_OK supply threshold, 1 V/ms ramp | 1.003 to 1.006 V | 0.95 to 1.06 V | schematic bias, extracted detector as its load |
| Detector bias start-up faults, three starts at every corner and three mismatch seeds at -40 C | 0 | 0 | schematic |
| Detector bias settle to 0.5 % after BIAS_OK | 4.34 us (ss_cold) | at most 6 us | schematic |
| Detector bias loop phase margin | 75.9 deg (ff_cold) | at least 60 deg | schematic |
| Reflection of a +3 dBm sample in the off state, worse of the two finger forms | -0.99 dB (ss_hot) | at least -1 dB | extracted |
| Trim shift from a +3 dBm sample in the off state | 0.0005 mV | within +/-0.19 mV | extracted |
| DONE, ALARM or a code other than 64 before BIAS_OK, ramp with EN high, every point | 0 at tt, ss_hot and ff_cold | 0 | logic on transistors; ngspice stops ss_cold (listed in `signoff/pending`) |
| Mean trim residual from the measured step and search unit | 0.000 mV | within +/-0.19 mV | model |
| Trim error from a +3 dBm sample leaking through the off state | 0.06 uV (ss_hot) | at most 190 uV | model |
| Worst trip error over the 16 states, 24 GHz | 0.32 dB at tt, 1.24 dB (ss_hot) | within +/-0.5 dB (stretch, missed) | model |

The monitoring power comes from the `calibration` run at tt, in two parts. With every analog
block on transistors and the logic co-simulated behind kit inverter pairs, the channel draws
27.65 uW from its supply over four cycles of monitoring. The logic alone on transistors, started
in its monitoring state with every flip-flop set as Icarus found it at DONE and averaged over one
1 MHz cycle after one settling cycle (`benches/logic_power.py`), adds 1.32 uW with the re-trim's
counter and synchronisers, so the channel draws 28.97 uW while monitoring, under the 30 uW of its
limit. The same logic clocked through its search into monitoring on transistors gave 1.316 uW too
(CI run of commit 1b77c77).

## 57 to 64 GHz channel

The dual-band monitor (`circuits/diecal_dual.sp`) adds a channel for the 57 to 64 GHz transmit
output beside the 24 GHz one, on one logic block built with CHANNELS = 2. Both channels calibrate
in the same seven cycles after the shared settle wait, each with its own comparator and TRIM
word, and DONE rises once both are monitoring. RETRIM and its period serve both channels, and a
re-trim waits while either ALARM is high.

| Pin | Direction | Description |
|---|---|---|
| RFIN24, RFIN60 | input | Coupled samples of the two transmit outputs, 50 Ohm |
| VREF, CLK, EN, RETRIM, RETRIM_PERIOD[1:0] | input | As for the single channel, shared |
| LVL24[3:0], LVL60[3:0] | input | Programmed level of each channel, 0 to 15 dB above its reference-state trip |
| DONE | output | High while both channels monitor |
| ALARM24, ALARM60 | output | Each channel's sample above its programmed level |
| VDD, VSS | supply | 1.08 to 1.32 V |

The 60 GHz front end (`diecal_afe60`) has its own attenuator, `atten60`, with the same sections
and decode as `atten`, sized for 57 to 64 GHz. Its reference-state loss is near 12.4 dB at tt
against 7 dB at 24 GHz, because the switches' on-resistance is a larger share of every arm. A
passive step-up makes up for it: a shunt coil of 76 pH at the attenuator's output, a series
32 fF capacitor and a shunt coil of 60 pH at the termination node, into 1 kOhm in parallel with
the detector's input (92.5 fF with about 850 Ohm across it at 60 GHz). The termination is then
194 Ohm at tt and the detector gate sees 6.1 dB more voltage than a 50 Ohm termination would
give. The detector, trim DAC, comparator, bias and detector bias are the 24 GHz cells, each
channel with its own.

Every figure in the table comes from the same CI run as the characteristics above, unless it
names a make target, whose record in `doc/results` names its commit. The attenuator `atten60`
and the step-up are schematics (they are not drawn yet), the detector is the extracted one.

| Parameter | tt | Worst over corners | Limit | Source |
|---|---|---|---|---|
| RMS amplitude error, 16 states, 57 to 64 GHz, into the step-up | 0.33 dB | 0.43 dB (ff_cold) | at most 0.6 dB | schematic |
| Isolation, off state, 60 GHz | 82.1 dB | 79.8 dB (ff_cold) | at least 30 dB | schematic |
| Insertion loss, reference state, 60 GHz, to the power into the termination | 12.4 dB | 16.0 dB (ss_hot) | under 12 dB (stretch, missed) | schematic |
| Detector output drop, 0 dBm, reference state, settled (a bound from below) | 564 mV | 241 mV (ss_hot) | at least 20 mV | extracted detector |
| Trip power, reference state, 60 GHz | -14.54 dBm | tt only | -17 to -13 dBm | transistors, `make trip60` |
| Model trip against the transistor trip | 0.30 dB (-14.24 against -14.54 dBm) | tt only | at most 0.5 dB | model, `make trip60` |
| Trip power over the corners | -14.24 dBm | -10.84 dBm (ss_hot), -15.29 dBm (ff_cold) | printed | model |
| Trip spread over 57, 60 and 64 GHz | 1.43 dB | 1.99 dB (ss_hot) | printed | model |
| Trip drift, -40 and 85 C against 27 C at tt | -0.09 and +1.22 dB | tt only | within +/-0.5 dB (missed) | model |
| Wrong alarm decisions, four cases at tt, -9 and -21 dBm at the other corners | 0 | 0 | 0 | extracted detector |
| Smallest alarm decision margin | 15.5 mV | 13.2 mV (ss_hot) | at least 1 mV | extracted detector |
| Reflection of a +3 dBm sample in the off state | -0.65 dB | -0.78 dB (ss_hot) | at least -1 dB | `make offstate60` |
| Trim shift from a +3 dBm sample in the off state | -0.0001 mV | -0.0002 mV (ff_cold) | within +/-0.19 mV | `make offstate60` |
| Calibration of both channels from EN | 18 cycles | 20 cycles (ss_cold, `make calibration-dual`) | at most 40 cycles | extracted detectors, logic co-simulated |
| Supply power of both channels and the logic while monitoring | 57.11 uW | tt only | at most 60 uW | as for one channel, both front ends and the dual logic |
| Dual logic setup and hold slack, slow and fast corners, 5 % derate | | 17.8 ns, 0.108 ns | at least 0 | routed logic, OpenROAD |

The 60 GHz trip moves more with temperature than the 24 GHz one. The path's gain falls 1.40 dB
from 27 to 85 C and rises 0.85 dB at -40 C, twice the 24 GHz attenuator's change, and the
detector bias, shaped for the 24 GHz channel, takes back only part of it. The re-trim does not
help here, because it cancels offset and not responsivity. Until a bias or a path for 60 GHz holds
the trip, LVL60 should allow for a trip up to 1.2 dB higher at 85 C, for example one step lower
when the part is hot. The monitoring power of both channels is 57.11 uW, of
which the two front ends draw 55.26 uW and the dual logic 1.85 uW (held-state run, one cycle).

## Model

The model (`model/diecal_model.py`, run by the `model` bench) takes its parameters from block
simulations at the corner that it runs at: the attenuator's S-parameters in all 17 states from
22 to 26 GHz, reduced with scikit-rf and terminated in the on-chip termination's own impedance, the
share of the termination voltage that reaches the detector gate, the detector's output against
its gate voltage from a DC sweep, the trim levels and threshold, and the comparator and detector
noise from `.noise`. The detector is taken as quasi-static, so its output drop for a gate
amplitude A is the average of the DC curve over a sine of amplitude A. The trip is the source
power whose drop equals the threshold.

The detector bias raises the pair's current with temperature, about as T^3.1, so the detector's
responsivity no longer falls as the pair's n·UT rises, and the trip holds over temperature. The
model gives (`model` bench, CI run of commit d7a5d71), with the transistor trips of `make
trip-temperature` (`doc/results/trip_temperature.md`, extracted core, commit b564481, the circuits
and trip bench of that CI run) beside it at tt:

| Corner, temperature | Trip, reference state | Drift against 27 C | Transistor trip | Trip at 22 / 26 GHz | Responsivity at the trip |
|---|---|---|---|---|---|
| tt, -40 C | -13.40 dBm | +0.29 dB | -13.64 dBm | -13.66 / -13.06 dBm | 440 mV/mW |
| tt, 27 C | -13.70 dBm | 0 | -14.00 dBm (CI) | -13.98 / -13.33 dBm | 472 mV/mW |
| tt, 85 C | -13.28 dBm | +0.42 dB | -13.69 dBm | -13.59 / -12.89 dBm | 428 mV/mW |
| ss_cold | -12.51 dBm | | | -12.81 / -12.16 dBm | 356 mV/mW |
| ss_hot | -12.20 dBm | | | -12.55 / -11.79 dBm | 332 mV/mW |
| ff_cold | -13.66 dBm | | | -13.89 / -13.33 dBm | 469 mV/mW |

At tt the trip stays within 0.42 dB of its 27 C value from -40 to 85 C, against -2.5 and +2.2 dB
with the fixed 5 uA of the first cut, and the four corners span 1.5 dB instead of 5.7 dB. Both
ends sit above the 27 C trip, because the pair moves from weak towards moderate inversion as its
current rises and the response falls short of the exponential law at the hot end, so the
exponent only balances the two ends. The slow process trips 1.2 to 1.5 dB high, mostly from the
attenuator's higher loss there (9.0 dB in the reference state at ss_hot against 7.0 dB at tt in
the same CI run) and from the shaped current, which is about 4 % lower at ss. Across the band the trip rises
with frequency by 0.57 to 0.76 dB from 22 to 26 GHz, as the attenuator's loss rises.

The transistor trip at -40 and 85 C sits 0.24 and 0.41 dB below the model's, within the 0.5 dB
that the model is held to at 27 C.

The residual offset after trim comes from the model fed by each of the 30 transistor samples of
the `offset` bench at each end of the temperature and supply ranges. For each sample the model
takes the sample's offset before trim and its trim step, runs the rounded search with a noise
draw in every decision (sized from the sample's own `.noise` runs, one seed a sample), and adds
the noise of one decision in use. The noise of a decision is 0.18 to 0.20 mV rms (comparator
92 to 141 uV, detector 148 uV).

| Condition | Residual mean | Residual sigma | Mean +/- 3 sigma |
|---|---|---|---|
| -40 C, 1.08 V | -0.02 mV | 0.34 mV | -1.03 to 0.99 mV |
| -40 C, 1.32 V | -0.07 mV | 0.34 mV | -1.10 to 0.95 mV |
| 85 C, 1.08 V | 0.04 mV | 0.40 mV | -1.14 to 1.22 mV |
| 85 C, 1.32 V | 0.00 mV | 0.40 mV | -1.20 to 1.20 mV |

The trip of each state moves with the attenuator's step errors at 24 GHz, terminated in the
real termination. The worst state is within 0.31 dB of its nominal place at tt, and 0.57, 0.74
and 1.24 dB at ff_cold, ss_cold and ss_hot, in the 3 dB state at the slow corners and the
12 dB state at ff_cold. At ss_hot the two T sections attenuate 0.5 and 0.7 dB too much, so
LVL = 3 trips 0.5 dB above LVL = 4 and the levels are not monotonic there (the stretch row
`state_trip_error`).

A +3 dBm sample leaking through the off attenuator during the search moves the settled detector
output by at most 0.09 uV in the model (ss_cold), far below the 0.19 mV allowed, so the search
needs no gap in the transmission at or below that power.

## Logic

`rtl/diecal_ctrl.sv` is synthesised onto sg13g2_stdcell. The self-checking `logic_sim` bench runs
it in Icarus through cocotb, as RTL and as its gate-level netlist, against a cycle model of the
sequencer and the search built on the same code as the residual model. It checks 200 random
offsets of both signs and offsets at half-step boundaries and beyond the trim range (final code
and cycle count), the control words for LVL 0 to 15 against `circuits/atten_states.csv`, LVL words
that change 5 ns around the capturing edge and one-sample glitches, EN and BIAS_OK dropped in
every state, the unused state deposited into the state register (RTL only), ALARM over 60 cycles,
and every output known after reset with RETRIM high. For the re-trim it checks each of the four
periods (first re-trim, spacing, 9 blind cycles, at most 1 % at 4,096 cycles), a re-trim that
falls due during an alarm, EN or BIAS_OK dropped at each blind edge, RETRIM and LVL changed during
a re-trim, and eight offset and step changes each found again by the next re-trim. It found no
failure and no unknown output in the CI run.

The `logic_flow` bench takes the logic through the kit's stock OpenROAD flow (`flow/config.mk`)
and times the routed design at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners, one at
a time, with a 5 % derate on cells and nets (CI run of commit d7a5d71). RETRIM and RETRIM_PERIOD
are timed as asynchronous inputs, like LVL, because each passes a two-flop synchroniser. The logic
holds 48 flip-flops, and the routed core 5,363 um2 at 38 % utilisation (`signoff sim ...
logic_flow` on the re-trim's first commit, 0fcc963).

| Figure | Result |
|---|---|
| Worst setup slack | 17.9 ns (slow corner, outputs due 20 ns after the falling edge) |
| Worst hold slack | 0.113 ns (fast corner) |
| Routing and antenna violations | 0 |

## Layout

The attenuator and the detector pair are drawn by `layout/draw_core.py` from the kit's PCells
(`make layout`). Both pass the kit's KLayout DRC deck with no error and match their schematics
in LVS (`signoff run signoff/core.toml`). Every part of their N+ Activ outside NWell lies within
20 um of a substrate tie, as latch-up rule LU.b asks: the farthest is 8.38 um away in the
attenuator and 15.26 um in the detector pair (`diecal/ties.py`, which `make layout` runs on the
drawn cells, in the clean-clone CI run of commit bf34304). They are simulated from Magic's
capacitance extraction, with the fingers of each transistor joined into one device as the kit's
models expect. The wiring capacitance is the sign-off's extraction figure from the same run.

| Cell | Size | Wiring capacitance | Drawn as |
|---|---|---|---|
| atten | 77.5 x 108.8 um | 228.6 fF | Series arms in one row from RFIN to RFOUT in signal order, bypass switches in a row above, shunt arms on the ground rail below, each 46 um gate feed beside its switch |
| detector | 112.0 x 134.5 um | 217.4 fF | Ten 5 um fingers a side in ABBA order between two dummies, cascodes, loads and filter capacitors mirrored about the pair's axis, a substrate tie across the cascodes' top ends joined to the plates' ground strap, loads in two bars each in ABBA order, the coupling capacitor under the middle of the pair |

![Attenuator layout, RFIN at the left and RFOUT at the right](plots/layout_atten.png)

![Detector pair layout, the pair row in the middle with the filter capacitors above and the coupling and gate capacitors below](plots/layout_detector.png)

The pictures are drawn by `make layout-plots`.

## Absolute maximum ratings

The sample at RFIN must stay at or below +3 dBm of available power whenever the attenuator is
off, because above it the off attenuator absorbs more than 1 dB of the sample and its input
switches see more than their rated voltages. The attenuator is off in every state but
monitoring:

| State | Attenuator | Largest sample at RFIN |
|---|---|---|
| Power-down (EN low) | off | +3 dBm |
| Reset, bias start and settle wait after EN | off | +3 dBm |
| Search at enable | off | +3 dBm |
| Re-trim (RETRIM high) | off | +3 dBm; a re-trim does not start while ALARM is high |
| Monitoring, LVL 0 to 15 | LVL state | +3 dBm, because EN can fall at any time and turn the attenuator off with the sample present; +3 dBm here exceeds the model cards' gate-to-bulk limit |

While monitoring at LVL 15 the trip itself lies at +1.3 dBm (tt, 27 C) to +3.1 dBm (ss_hot) in the
model (`model` bench, trip in the reference state plus 15 dB and the state's trip error, CI run of
commit d7a5d71; +1.5 dBm at ff_cold, +2.5 dBm at ss_cold, +1.5 and +1.8 dBm at tt at -40 and 85 C).
At tt that state leaves 1.7 dB between the trip and the limit, and an alarm at LVL 15 says that
the sample is near the limit. At ss_hot the LVL 15 trip lies 0.1 dB above the +3 dBm limit, so a
sample can pass the limit there with no alarm: on a slow, hot part LVL 15 does not protect RFIN,
and LVL 14 (+1.7 dBm at ss_hot in the same run) is the highest level that alarms below the limit
at every corner.
A transmitter whose coupled sample can exceed +3 dBm needs more coupling loss in front of RFIN.

At +3 dBm the off attenuator reflects -0.43 to -0.93 dB of the available power (`offstate`, CI
run of commit d917658, extracted attenuator, worst at ss_hot). At the crossing of the fast process,
85 C and 1.08 V, which no locked corner covers, it reflects only -1.27 dB (`signoff sim` on commit
45fcbcd, extracted), a case still open in `signoff/pending`. At +3 dBm the largest voltages on
any switch in the off state in that CI run are 1.00 V from drain to source, 1.40 V from gate to
drain or source and 1.09 V from drain or source to bulk. While monitoring, the input switches'
gates sit at VDD and follow the sample, so a +3 dBm sample takes their gate-to-bulk voltage above
the model cards' 1.6 V, while their gate-to-channel voltages stay within it. The kit's sg13_lv
model cards set safe-operating limits of 1.6 V on every terminal pair and give 1.5 V as the
largest drain-source voltage. At +6 dBm the drain-to-bulk voltage reaches 1.69 V, and at +10 dBm
half of the sample is absorbed and a switch sees 2.4 V from drain to source (a sweep with the
`offstate` bench, schematic, outside CI).

## Application notes

### Sample during the search

The attenuator's off state stands in for a silent transmitter while the comparator is trimmed.
Up to +3 dBm at RFIN, the `offstate` bench moves the settled detector output by at most
0.0001 mV on transistors (CI run of commit d917658, every corner), and the model puts the part
that leaks through the off state at 0.09 uV or less. The search therefore needs no gap in the
transmission as long as the coupled sample stays at or below +3 dBm. Above that, the input
switches' drain junctions conduct on the negative half cycles.

### Temperature after calibration

With RETRIM high the channel trims itself again once every period, so no rule on the die
temperature applies. At the longest period of 4,096 cycles (4.1 ms at 1 MHz) the die can't move
far between two trims, and the channel is blind for 0.22 % of the time.

With RETRIM low the trim is made once, at enable, and goes stale as the die warms or cools. The
detector pair's offset scales with its gm·RL, which now rises with temperature because the pair's
current does, while the trim step stays fixed. `make drift` holds each mismatch sample's draw
while temperature and supply move from one end of their ranges to the other
(`doc/results/offset_drift.md`, extracted detector, commit 620e623):

| Calibrated at | Moved to | Drift mean | Drift sigma | Samples |
|---|---|---|---|---|
| -40 C, 1.08 V | 85 C, 1.32 V | -0.51 mV | 5.16 mV | 30 |
| 85 C, 1.08 V | -40 C, 1.32 V | +0.46 mV | 4.47 mV | 30 |

The drift is almost three times that of the first cut with its fixed bias (1.79 and 1.83 mV
sigma at commit 782f299), because the pair's gm·RL now changes by about 1.9 times over the range
instead of 1.5. The residual after trim is widest at 85 C and 1.32 V in the model fed by the
transistor samples (CI run of commit d7a5d71, 0.46 mV sigma; 0.03 mV mean and 0.37 mV sigma at
85 C and 1.08 V). Taking the drift as linear in temperature, 5.16 mV sigma over 125 C, and adding
it to the residual at 85 C and 1.08 V, the mean plus 3 sigma of the sum reaches 1.5 mV after a
change of about 8 C. With RETRIM low, EN must therefore be cycled (low for at least one clock
cycle, then high) whenever the die temperature has moved by more than 7 C since the last enable,
against 15 C for the first cut. A calibration takes 17 to 20 cycles from EN, during which ALARM
is held low. RETRIM high is the intended mode wherever the die temperature moves.

## Curves

The plots are drawn by `doc/plots.py` from the CI run of commit d7a5d71 and, for the transistor
trips at -40 and 85 C, the record of `make trip-temperature` on commit b564481.

![Attenuation of the 16 states relative to state 0 at tt](plots/attenuation_states.png)

![Trip power in the reference state against temperature with the shaped detector bias, from the model at each corner, with the transistor trips at tt](plots/trip_temperature.png)

![Offset before trim over 30 mismatch samples at each end of the temperature and supply ranges](plots/offset_pretrim.png)

![Residual after trim with decision noise, from the model fed by the same samples, against the +/-1.5 mV limit](plots/residual_trimmed.png)

![Calibration at tt: enable, bias ready, search and DONE, with the detector outputs and the trim code](plots/calibration_tt.png)
