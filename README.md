# Diecal

Diecal is a self-calibrating RF power-monitor channel for the transmitter of a 24 GHz radar
sensor chip, designed at transistor level on IHP SG13G2 with the open PDK. It samples the
coupled transmit output, compares it with a programmed level and raises ALARM when the sample
is above that level. A dual-function 4-bit attenuator sets the level in 1 dB steps and also
turns the path off, a square-law detector works against a matched replica, and a StrongARM
comparator with a 7-bit current trim makes the decision. The comparator offset is trimmed
again at every enable by a rounded successive-approximation search, with the attenuator off.

```
            coupled sample (50 ohm)
RFIN ──Lin──┤ atten ├──Lout──┬── Rterm 50 ohm
            └ SER REF[3:0] ATT[3:0] OFF      │ Cc
                                             ▼
                     ┌────────── detector ───────────┐
           VDD ──RL──┤ OUTP (RF)         OUTN (no RF) ├──RL── VDD
                     └──┬─────────────────────────┬──┘
       trim_dac sinks ──┤ TRIM 0..127, SEARCH, TH_EN ├
                        ▼                          ▼
                  INN ┌── comparator (StrongARM + latch) ──┐ INP
                      └────────────────┬───────────────────┘
VREF ── bias (OTA V-to-I) ── IDET IDAC BIAS_OK   │ CMP
CLK, EN, LVL[3:0] ────────── diecal_ctrl (search, decode) ── ALARM, DONE
```

## Results

Every figure below is from the schematic, in the run of `.ci/run` on a clean clone of commit
7570d07 (`signoff run signoff/diecal.toml`, worst over the corners tt, ss_cold, ss_hot and
ff_cold unless a row names fewer). No block is drawn yet, so no figure comes from an extracted
layout, and the model is not built yet. `signoff/pending` lists every row not yet met.

| Row | Limit | Result | Where |
|---|---|---|---|
| RMS amplitude error, 16 states, 22 to 26 GHz | at most 0.6 dB | 0.41 dB | ss_hot |
| Isolation, off state, 24 GHz | at least 30 dB | 88.4 dB | ss_cold |
| Insertion loss, reference state, 24 GHz (stretch) | at most 6 dB | 8.4 dB, missed (5.4 at ff_cold, 6.5 at tt) | ss_hot |
| Detector output, 0 dBm, reference state | at least 20 mV | 270 mV | ss_hot |
| Comparator noise, input-referred (estimate from .noise) | at most 300 uV | 281 uV | ss_hot |
| Offset before trim, mean +/- 3 sigma, 30 samples | within +/-35.4 mV | -15.8 to 18.3 mV | tt, -40 C, 1.32 V |
| Offset after trim with noise (model) | within +/-1.5 mV | not built | |
| Calibration time | at most 40 cycles | not measured: the run stops with "timestep too small" (pending) | every corner |
| Wrong alarm decisions, four cases | 0 | 0 | every corner |
| Trip power, reference state | -17 to -13 dBm | -14.73 dBm | tt |
| Supply power while monitoring | at most 30 uW | not measured, as above (pending) | tt |
| Power-down current at 85 C (stretch) | at most 500 nA | 2,243 nA at ff_cold, missed; 543 nA at tt before that run's ramp part stopped, and the slow corners stop as above | ff_cold |
| Bias loop phase margin | at least 60 deg | 64.1 deg | ff_cold |
| Model against transistors, trip | at most 0.5 dB | not built | tt |
| Logic bench, reset test, flow | | not built | |

## Bench run times

Each bench was timed once at the tt corner on this eight-core machine, one ngspice thread a run,
either alone with `signoff sim signoff/diecal.toml BENCH --corner tt` or, where marked (CI), as
the CPU time of its tt process in the clean-clone sign-off run. This is a benchmark, not a timed
test. The figures set each bench's `minutes` in `signoff/diecal.toml` with margin for the slow
corners.

| Bench | CPU minutes at tt | Plan |
|---|---|---|
| atten_sp | 0.1 | 0.5 |
| detector | 9.6 (CI) | 3 |
| comp_noise | 0.2 | 0.5 |
| offset | 0.7 a sample, 1.6 with the drift run (CI) | 0.5 a sample |
| calibration | 17 until it stopped at 34.5 us of 50 us (CI) | 15 |
| channel | 14.6 | 20 |
| trip | 18.9 | 20 |
| bias_loop | 0.1 | 0.5 |
| powerdown | 5 to 7 a run (CI) | 3 |
| trim_levels, bias_start, comparator_tran | under 1 each | |
| detector_noise | 4.3 | |

The carrier windows set most of this. With about 280 PSP devices, a 75 ns window at 24 GHz
takes 4 to 5 minutes at a fixed 3 ps step, so `detector` (two windows), `channel` (three) and
`trip` (four, in two runs) cost what they do. A whole sign-off run took 47 minutes of wall time
on eight cores.

## Using it

The channel is `circuits/diecal_channel.sp` (analog front end `diecal_afe` and the logic
`diecal_ctrl`). The blocks are one SPICE file each in `circuits/`, the logic is
`rtl/diecal_ctrl.sv`, and the benches are in `benches/`.

Build the logic netlist, its Icarus image for co-simulation, and run the tests:

    make all
    make test

Sign off the whole specification (about 30 minutes of wall time on eight cores):

    signoff run signoff/diecal.toml

Two longer runs are make targets whose outcome is recorded in `doc/results/`, failures too:
`make drift` holds each offset sample's draw while temperature and supply move to the far ends
of their ranges, and `make calibration-transistors` runs the calibration with the logic's
transistors in place of its co-simulated netlist.

The project needs the `signoff` command, which is installed on the design machines and in CI
and is not part of this repository, together with ngspice with its XSPICE Icarus bridge
(`ivlng`), Icarus Verilog, Yosys with read_slang, the ihp-sg13g2 PDK under `$PDK_ROOT`, Python 3
with the packages in `requirements.txt` and GNU make. `.ci/run` installs the packages and runs
everything above except the two record targets. Only a run that ends with SIGNOFF PASS is signed
off. Until then the run ends SIGNOFF OPEN, and every item that is not met yet is listed with its
reason in `signoff/pending`.

## Documents

- `doc/datasheet.md`: the datasheet, with its curves.
- `doc/design_review.rst`: the findings of the plan's reviews and the runs that cover them.
- `doc/design_notes.md`: failures met during the design, with their causes and fixes.
- `doc/results/`: the recorded outcome of the make targets above.
