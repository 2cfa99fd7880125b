# Diecal datasheet

Diecal watches the 24 GHz transmit output of a radar sensor chip through a coupled sample and
raises ALARM when the sample is above a programmed level. The level is set in 1 dB steps by a
4-bit attenuator in front of a square-law detector, so the detector and the comparator always
work at one trip of 20 mV. At every enable the channel turns its attenuator off, which isolates
the detector from the transmitter, and trims the comparator offset by a rounded 7-bit search.
The same off state makes the attenuator a reflective open to the coupler while the channel is
idle. Every figure here names the run that made it. The attenuator and the detector pair are
drawn, and every figure that involves them comes from their extracted layout, while the coils,
the trim DAC, the comparator, the bias and the logic are schematics. The model of the channel's
errors is not built yet.

## Pins

| Pin | Direction | Description |
|---|---|---|
| RFIN | input | Coupled transmit sample, 50 Ohm |
| VREF | input | Reference voltage, 0.6 V, sets every bias current through an on-chip 300 kOhm |
| CLK | input | 1 MHz clock |
| EN | input | Enable, high to calibrate and monitor; low powers the channel down |
| LVL[3:0] | input | Programmed level, 0 to 15 dB above the reference-state trip |
| DONE | output | High once the calibration has finished |
| ALARM | output | High while the sample is above the programmed level, registered every cycle |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Operation

With EN low the bias is off, the logic's clock is gated, the comparator is held in reset and the
attenuator is off. When EN rises, the bias starts and raises BIAS_OK once its reference current
is past half its nominal value and VDD is past about 1.0 V. The logic leaves reset two cycles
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
commit 8dd8687 (extracted core, logic co-simulated) gives:

| Corner | EN to BIAS_OK | Outputs settled (after EN) | EN to DONE |
|---|---|---|---|
| tt | 3.05 us | 3.7 us | 18 cycles |
| ss_cold | 5.13 us | 6.5 us | 20 cycles |
| ss_hot | 4.21 us | 5.0 us | 19 cycles |
| ff_cold | 2.18 us | 2.8 us | 17 cycles |

A new LVL is taken only after two equal consecutive samples on the falling edges of CLK, so a
level written from another clock domain takes effect one cycle later than a synchronous one, and
a word caught while its bits change is not applied unless the same word is seen on two edges in
a row. A drop of EN at any time returns the channel to reset, and nothing is stored across a
power cycle.

## Programmed level

Bit i of LVL selects the 2^i dB section of the attenuator (bit 0 the T 1 dB section, bit 3 the
Pi 8 dB section). The control words of every state are in `circuits/atten_states.csv`, which the
logic's decode follows and the attenuator and channel benches read. For LVL = k the trip lies k dB
above the reference-state trip, for example -15 dBm with LVL = 0 and -5 dBm with LVL = 10.

## Characteristics

The figures come from `signoff run signoff/diecal.toml` in the CI run of commit 8dd8687 named in
the README, over the corners tt (1.20 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C)
and ff_cold (1.32 V, -40 C). The attenuator and the detector pair are simulated from their
extracted layout, every other block from its schematic. Noise figures are estimates from `.noise`.

| Parameter | tt | Worst over corners | Limit |
|---|---|---|---|
| Trip power, reference state, 24 GHz | -14.10 dBm | tt only | -17 to -13 dBm |
| Detector output drop, 0 dBm, reference state | 100 mV | 38.2 mV (ss_hot) | at least 20 mV |
| RMS amplitude error, 16 states, 22 to 26 GHz | 0.17 dB | 0.50 dB (ss_hot) | at most 0.6 dB |
| Insertion loss, reference state | 6.9 dB | 8.9 dB (ss_hot) | under 6 dB (stretch) |
| Isolation, off state, 24 GHz | 81.0 dB | 79.7 dB (ss_hot) | at least 30 dB |
| Comparator noise, input-referred | 120 uV | 143 uV (ss_hot) | at most 300 uV |
| Detector output noise, differential | 148 uV | 156 uV (ff_cold) | |
| Trim step | 0.760 mV | 0.751 to 0.761 mV | 0.75 mV nominal |
| Threshold | 20.1 mV | 19.9 to 20.2 mV | 20 mV nominal |
| Offset before trim, mean +/- 3 sigma (30 samples) | | -23.6 to 22.2 mV (-40 C, 1.32 V) | within +/-35.4 mV |
| Calibration time from EN | 18 cycles | 20 cycles (ss_cold) | at most 40 cycles |
| Supply power while monitoring | 26.6 uW | tt only | at most 30 uW |
| Power-down current at 85 C | 478 nA | 2,042 nA (ff_cold) | under 500 nA (stretch) |
| Bias loop phase margin | 74.1 deg | 64.1 deg (ff_cold) | at least 60 deg |
| BIAS_OK supply threshold, 1 V/ms ramp | 1.004 V | 1.003 to 1.006 V | |
| Wrong alarm decisions, four function cases | 0 | 0 | 0 |

The monitoring power is put together from two runs at tt. The `calibration` run, with every
analog block on transistors and the logic co-simulated behind kit inverter pairs, gives 25.70 uW
from the channel's supply over four cycles of monitoring. The logic alone on transistors, clocked
into monitoring and then at 1 MHz (`benches/logic_power.py`), adds 0.87 uW.

The trip moves with the detector's responsivity over the corners. In the CI run of commit
5a634d4, on the schematic before the core was drawn, the trip-level responsivity ran from
309 mV/mW at ss_hot to 1,074 mV/mW at ff_cold (599 mV/mW at tt), which moves the trip about
+2.9 dB at ss_hot and -2.5 dB at ff_cold from the tt trip. The model is to report this drift on
the drawn core. The residual offset after trim is to come from the model. Its noise part,
counting the trim step and the noise at the comparator input once in the last search decision and
once in use, was estimated at 1.01 to 1.08 mV at 3 sigma over the corners on the schematic
(`doc/design_notes.md`).

## Layout

The attenuator and the detector pair are drawn by `layout/draw_core.py` from the kit's PCells
(`make layout`). Both pass the kit's KLayout DRC deck with no error and match their schematics
in LVS (`signoff run signoff/core.toml`). They are simulated from Magic's capacitance extraction,
with the fingers of each transistor joined into one device as the kit's models expect.

| Cell | Size | Wiring capacitance | Drawn as |
|---|---|---|---|
| atten | 77.5 x 108.8 um | 228.6 fF | Series arms in one row from RFIN to RFOUT in signal order, bypass switches in a row above, shunt arms on the ground rail below, each 46 um gate feed beside its switch |
| detector | 112.0 x 134.5 um | 214.8 fF | Ten 5 um fingers a side in ABBA order between two dummies, cascodes, loads and filter capacitors mirrored about the pair's axis, loads in two bars each in ABBA order, the coupling capacitor under the middle of the pair |

![Attenuator layout, RFIN at the left and RFOUT at the right](plots/layout_atten.png)

![Detector pair layout, the pair row in the middle with the filter capacitors above and the coupling and gate capacitors below](plots/layout_detector.png)

The pictures are drawn by `make layout-plots`.

## Absolute maximum ratings

| Parameter | Limit | Reason |
|---|---|---|
| Sample at RFIN during the search (EN rising to DONE), available power | +3 dBm | Above it the off attenuator absorbs more than 1 dB of the sample and its input switches see more than their rated voltages |

At +3 dBm the off attenuator reflects -0.43 to -0.93 dB of the available power (`offstate`, CI
run of commit 8dd8687, extracted attenuator, worst at ss_hot). At the crossing of the fast process,
85 C and 1.08 V, which no locked corner covers, it reflects only -1.27 dB (`signoff sim` on commit
45fcbcd, extracted), a case still open in `signoff/pending`. At +3 dBm the largest voltages on
any switch in that CI run are 1.00 V from drain to source, 1.40 V from gate to drain or source
and 1.09 V from drain or source to bulk. The kit's sg13_lv model cards set
safe-operating limits of 1.6 V on every terminal pair and give 1.5 V as the largest drain-source
voltage. At +6 dBm the drain-to-bulk voltage reaches 1.69 V, and at +10 dBm half of the sample is
absorbed and a switch sees 2.4 V from drain to source (a sweep with the `offstate` bench,
schematic, outside CI).

## Application notes

### Sample during the search

The attenuator's off state stands in for a silent transmitter while the comparator is trimmed.
Up to +3 dBm at RFIN, the `offstate` bench moves the settled detector output by at most
0.0001 mV (CI run of commit 8dd8687, every corner), so the search needs no gap in the transmission as long as the
coupled sample stays at or below +3 dBm. Above that, the input switches' drain junctions conduct
on the negative half cycles.

### Temperature after calibration

The trim is made once, at enable, and holds while the die warms or cools. The detector pair's
offset scales with its gm·RL, which falls as 1/T at constant current, while the trim step stays
fixed, so a trim made cold is stale when the die is hot. `make drift` holds each mismatch
sample's draw while temperature and supply move from one end of their ranges to the other
(`doc/results/offset_drift.md`, schematic, commit 782f299):

| Calibrated at | Moved to | Drift mean | Drift sigma | Samples |
|---|---|---|---|---|
| -40 C, 1.08 V | 85 C, 1.32 V | -0.42 mV | 1.79 mV | 30 |
| 85 C, 1.08 V | -40 C, 1.32 V | +0.44 mV | 1.83 mV | 30 |

The residual's noise part takes 1.09 mV of the 1.5 mV allowed after trim at 3 sigma (0.36 mV
sigma, at ss_hot). Taking the drift as linear in temperature and adding it to that residual, the
mean plus 3 sigma of the sum reaches 1.5 mV after a change of about 21 C. EN must therefore be
cycled (low for at least one clock cycle, then high) whenever the die temperature has moved by
more than 15 C since the last enable. A calibration takes 17 to 20 cycles from EN, during which
ALARM is held low.

## Curves

The plots are drawn by `doc/plots.py` from the CI run named in the README.

![Attenuation of the 16 states relative to state 0 at tt](plots/attenuation_states.png)

![Offset before trim over 30 mismatch samples at each end of the temperature and supply ranges](plots/offset_pretrim.png)

![Calibration at tt: enable, bias ready, search and DONE, with the detector outputs and the trim code](plots/calibration_tt.png)
