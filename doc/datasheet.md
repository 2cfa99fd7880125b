# Diecal datasheet

Diecal watches the 24 GHz transmit output of a radar sensor chip through a coupled sample and
raises ALARM when the sample is above a programmed level. The level is set in 1 dB steps by a
4-bit attenuator in front of a square-law detector, so the detector and the comparator always
work at one trip of 20 mV. At every enable the channel turns its attenuator off, which isolates
the detector from the transmitter, and trims the comparator offset by a rounded 7-bit search.
The same off state makes the attenuator a reflective open to the coupler while the channel is
idle. Every figure here names the run that made it and comes from the schematic: no block is
drawn yet, and the model of the channel's errors is not built yet.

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
later, waits 24 cycles for the bias and the detector outputs to settle, and then runs seven
search decisions with the attenuator off and the threshold leg disabled. During the search one
extra DAC unit (half a step) sits on the replica side, so the search rounds to the nearest code.
DONE rises 33 cycles after the reset is released, the attenuator takes the state given by LVL,
the threshold leg switches into the replica side and the comparator result is registered onto
ALARM once a cycle.

A new LVL is taken only after two equal consecutive samples on the falling edges of CLK, so a
level written from another clock domain takes effect one cycle later than a synchronous one, and
a word caught while its bits change is not applied unless the same word is seen on two edges in
a row. A drop of EN at any time returns the channel to
reset, and nothing is stored across a power cycle.

| Phase | Cycles at 1 MHz | Attenuator | Threshold leg |
|---|---|---|---|
| Reset release | 2 | off | off |
| Settle wait | 24 | off | off |
| Search | 7 | off | off |
| Monitor | every cycle | LVL state | on |

## Programmed level

Bit i of LVL selects the 2^i dB section of the attenuator (bit 0 the T 1 dB section, bit 3 the
Pi 8 dB section). The control words of every state are in `circuits/atten_states.csv`, which the
logic's decode follows and the attenuator and channel benches read. For LVL = k the trip lies k dB
above the reference-state trip, for example -15 dBm with LVL = 0 and -5 dBm with LVL = 10.

## Characteristics

The figures come from `signoff run signoff/diecal.toml` in the run of `.ci/run` on a clean clone
of commit 7570d07, on the schematic, over the corners tt (1.20 V, 27 C), ss_cold (1.08 V, -40 C),
ss_hot (1.08 V, 85 C) and ff_cold (1.32 V, -40 C).

| Parameter | tt | Worst over corners | Limit |
|---|---|---|---|
| Trip power, reference state, 24 GHz | -14.73 dBm | tt only | -17 to -13 dBm |
| Detector responsivity at the trip level (at RFIN) | 597 mV/mW | 307 mV/mW (ss_hot) to 1,072 mV/mW (ff_cold) | |
| Detector output drop, 0 dBm, reference state | 587 mV | 270 mV (ss_hot) | at least 20 mV |
| RMS amplitude error, 16 states, 22 to 26 GHz | 0.14 dB | 0.41 dB (ss_hot) | at most 0.6 dB |
| Insertion loss, reference state | 6.5 dB | 8.4 dB (ss_hot) | under 6 dB (stretch) |
| Isolation, off state, 24 GHz | 89.6 dB | 88.4 dB (ss_cold) | at least 30 dB |
| Input reflection, off state, 24 GHz | -0.16 dB | | |
| Comparator noise, input-referred (estimate from .noise) | 212 uV | 281 uV (ss_hot) | at most 300 uV |
| Trim step | 0.760 mV | 0.752 to 0.761 mV | 0.75 mV nominal |
| Threshold | 19.9 mV | 19.6 to 20.1 mV | 20 mV nominal |
| Offset before trim, sigma (30 samples) | | 5.7 mV (-40 C) | 3 sigma within +/-35.4 mV |
| Bias loop phase margin | 74.1 deg | 64.1 deg (ff_cold) | at least 60 deg |
| BIAS_OK supply threshold, 1 V/ms ramp | 1.005 V | 1.003 to 1.006 V | |
| Wrong alarm decisions, four function cases | 0 | 0 | 0 |

The trip moves with the detector's responsivity over the corners, about +2.9 dB at ss_hot and
-2.5 dB at ff_cold from the tt trip, which is the drift that the model is to report.

## Application notes

### Sample during the search

The attenuator's off state stands in for a silent transmitter while the comparator is trimmed.
The `atten_sp` bench gives at least 88 dB of isolation at 24 GHz at every corner (small-signal,
schematic), and the `detector` bench gives at most 1,070 mV/mW of responsivity at the trip level
(ff_cold). A sample of +10 dBm during the search therefore moves the trim by less than 0.001 mV,
and the search needs no gap in the transmission. This rests on small-signal isolation only: the
off switches at large signal are not simulated yet, so samples above 0 dBm during the search are
not covered by a run.

### Temperature after calibration

The trim is made once, at enable, and holds while the die warms or cools. The detector pair's
offset scales with its gm·RL, which falls as 1/T at constant current, while the trim step stays
fixed, so a trim made cold is stale when the die is hot. The `offset` bench holds each mismatch
sample's code while temperature and supply move from one end of their ranges to the other.

| Calibrated at | Moved to | Drift mean | Drift sigma | Samples |
|---|---|---|---|---|
| -40 C, 1.08 V | 85 C, 1.32 V | +1.85 mV | 1.95 mV | 30 |
| 85 C, 1.08 V | -40 C, 1.32 V | -1.67 mV | 1.84 mV | 30 |

The trim's own residual uses about 0.4 mV of the 1.5 mV allowed after trim, which leaves about
1.1 mV for drift. Taken as linear in temperature, the mean plus 3 sigma of the drift reaches
that after about 18 C. EN must therefore be cycled (low for at least one clock cycle, then high)
whenever the die temperature has moved by more than 15 C since the last enable. The full search
takes 33 cycles (33 us at 1 MHz), during which ALARM is held low.

## Curves

The plots are drawn by `doc/plots.py` from the clean-clone run of commit 7570d07.

![Attenuation of the 16 states relative to state 0 at tt](plots/attenuation_states.png)

![Offset before trim over 30 mismatch samples at each end of the temperature and supply ranges](plots/offset_pretrim.png)
