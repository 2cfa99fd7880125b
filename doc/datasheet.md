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
level written from another clock domain takes effect one cycle later than a synchronous one and
never passes through an intermediate code. A drop of EN at any time returns the channel to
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
logic's decode, the attenuator bench and the channel bench share. For LVL = k the trip lies k dB
above the reference-state trip, for example -15 dBm with LVL = 0 and -5 dBm with LVL = 10.

## Characteristics

CHARACTERISTICS_TABLE

## Application notes

SAMPLE_DURING_SEARCH

TRIM_DRIFT
