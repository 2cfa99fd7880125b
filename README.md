# Diecal

Diecal is a self-calibrating RF power monitor for the transmitter of a dual-band radar sensor
chip, designed at transistor level on IHP SG13G2 with the open PDK. It has two channels on one
logic block: one for the 24 GHz output and one for the 57 to 64 GHz output. Each channel samples
the coupled transmit output, compares it with a programmed level and raises its ALARM when the
sample is above that level. A dual-function 4-bit attenuator sets the level in 1 dB steps and also
turns the path off, a square-law detector works against a matched replica, and a StrongARM
comparator with a 7-bit current trim makes the decision. The comparator offsets are trimmed again
at every enable by a rounded successive-approximation search, both channels in the same seven
cycles with the attenuators off, and with RETRIM high the search is repeated while monitoring,
once every 64 to 4,096 cycles. The detector's bias current rises with temperature, so that the
trip holds over temperature. The 60 GHz channel uses the same detector, trim DAC, comparator and
bias cells behind its own attenuator and a passive step-up into its detector.

```
RFIN24 ── diecal_afe (atten, 24 GHz) ────────── CMP24 ──┐
RFIN60 ── diecal_afe60 (atten60, step-up) ───── CMP60 ──┤
                                                        ▼
CLK, EN, RETRIM, RETRIM_PERIOD[1:0] ──► diecal_ctrl, CHANNELS = 2 ──► DONE, ALARM24, ALARM60
LVL24[3:0], LVL60[3:0] ───────────────►   one sequencer, one search per channel in the same cycles
            TRIM, SER, REF, ATT, OFF of each channel; SEARCH, TH_EN, CMP_CLK shared ──► both front ends
```

One channel, as the 24 GHz front end draws it (the 60 GHz one replaces Lout and the 50 ohm
termination by an L-C-L step-up into 194 ohm):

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
VREF ── bias (OTA V-to-I) ── IDAC, IREF ──┐      │ CMP
           detector_bias (PTAT^2 / IREF) ─┴─ IDET (rises as T^3.1), BIAS_OK
CLK, EN, RETRIM, RETRIM_PERIOD[1:0], LVL[3:0] ── diecal_ctrl (search, re-trim, decode) ── ALARM, DONE
```

## Results

Every figure below comes from the run of `.ci/run` on a clean clone of commit b393121 (CI=true,
an empty HOME, nothing else running on the eight-core machine; `signoff run signoff/diecal.toml`,
worst over the corners tt, ss_cold, ss_hot and ff_cold unless a row names fewer), unless the row
names another run. That run ended with exit 0 after 28.0 minutes and 204.8 CPU-minutes, over the
200 of the budget (section Bench run times): core SIGNOFF PASS, and diecal SIGNOFF OPEN with
only the items of `signoff/pending` open. The 24 GHz attenuator and the detector pair are
simulated from their extracted layout (Magic's capacitance extraction of `layout/draw_core.py`'s
drawing, fingers joined per device); `atten60`, the 60 GHz step-up, the coils, the trim DAC, the
comparator, the bias, the detector bias and the logic are schematics. signoff's own table marks every row of `signoff/diecal.toml` as met on the schematic,
because each bench also holds blocks that are not drawn. Noise figures are estimates from
`.noise`. The whole channel runs with every analog block on transistors and the logic as its
gate-level netlist co-simulated in Icarus, because ngspice stops runs with the logic's transistors
(see `signoff/pending`). Rows marked model come from `model/diecal_model.py`, fed by block runs at
the same corner. `signoff run signoff/core.toml` (DRC, LVS, extraction and the two rows of the
drawn blocks) ended SIGNOFF PASS in that run.

| Row | Limit | Result | Where |
|---|---|---|---|
| RMS amplitude error, 16 states, 22 to 26 GHz | at most 0.6 dB | 0.50 dB | ss_hot |
| Isolation, off state, 24 GHz | at least 30 dB | 79.8 dB | ss_hot |
| Insertion loss, reference state, 24 GHz (stretch) | at most 6 dB | 9.0 dB, missed (5.9 at ff_cold, 7.0 at tt) | ss_hot |
| Detector output, 0 dBm, reference state (settled fall, a bound from below) | at least 20 mV | 339 mV | ss_hot |
| Comparator noise, input-referred | at most 300 uV | 143 uV | ss_hot |
| Offset before trim, mean +/- 3 sigma, 30 samples | within +/-35.4 mV | -28.3 to 27.1 mV | tt, 85 C, 1.32 V |
| Offset after trim with noise, mean +/- 3 sigma, 30 samples (model fed by the transistor samples, each with its own DAC) | within +/-1.5 mV | -1.38 to 1.36 mV | tt, 85 C, 1.32 V |
| Calibration time from EN | at most 40 cycles | 20 cycles (17 at ff_cold, 18 at tt, 19 at ss_hot) | ss_cold |
| Wrong alarm decisions, four cases | 0 | 0 | every corner |
| Trip power, reference state | -17 to -13 dBm | -13.97 dBm | tt |
| Supply power while monitoring | at most 30 uW | 28.97 uW: 27.65 uW of channel with the detector bias and 1.32 uW of logic with the re-trim | tt |
| Power-down current at 85 C (stretch) | at most 500 nA | 2,551 nA, missed (536 at tt, 124 at ss) | ff_cold |
| Bias loop phase margin | at least 60 deg | 64.1 deg | ff_cold |
| Model trip against the transistor trip | at most 0.5 dB | 0.28 dB (model -13.70 dBm) | tt |
| Logic bench failures, unknown outputs after reset | 0 | 0, 0 | Icarus, RTL and netlist |
| Logic setup and hold slack, slow and fast corners, 5 % derate | at least 0 | 17.9 ns, 0.113 ns | routed logic |
| Logic routing violations | 0 | 0 | routed logic |

The project's own rows of the trip over temperature and the re-trim:

| Row | Limit | Result | Where |
|---|---|---|---|
| Trip drift at tt, -40 and 85 C against 27 C (model) | within +/-0.5 dB | +0.29 and +0.42 dB | tt |
| Trip at every corner (model) | printed | -13.70 (tt), -12.51 (ss_cold), -12.20 (ss_hot), -13.66 dBm (ff_cold) | every corner |
| Trip spread from 22 to 26 GHz (model) | printed | 0.57 to 0.76 dB | every corner |
| Residual in use at 3 sigma from quantisation and noise (model) | at most 1.2 mV | 1.14 mV | ss_hot |
| Detector output noise (stretch) | at most 180 uV | 168 uV | ss_hot |
| Transistor trip at -40 and 85 C against the model (`make trip-temperature`) | within 0.5 dB | 0.24 and 0.41 dB (`doc/results/trip_temperature.md`, commit b564481, extracted core) | tt |
| Detector bias start-up faults, every corner and three mismatch seeds at -40 C | 0 | 0 | every corner |
| Detector bias settle to 0.5 % after BIAS_OK | at most 6 us | 4.34 us | ss_cold |
| Detector bias loop phase margin | at least 60 deg | 75.9 deg | ff_cold |
| Re-trim from monitoring with a +3 dBm sample, code against the no-RF code (`make retrim`) | within one step | 0 steps, OUTP 623 mV low when the attenuator turned off (`doc/results/retrim.md`, commit cf10e85, logic co-simulated) | ss_hot |
| Re-trim blind time at 4,096 cycles | at most 1 % | 0.22 % | logic bench and `make retrim` |
| Alarm decision margin past the turnover | at least 1 mV | 16.1 mV (16.3 to 17.0 at the other corners) | tt |
| Trim DAC step error at the carries into bits 4 to 6, 3 sigma (stretch) | within +/-0.5 LSB | -2.35 to 1.75 LSB, missed | tt, -40 C |
| Superposition of the trim DAC's bit weights | within +/-0.5 uV | -1.46 to 1.38 uV, missed (listed in `signoff/pending`) | tt, 85 C, 1.08 V |

The 57 to 64 GHz channel and both channels on the shared logic. The rows marked with a make
target are not run by CI; their record in `doc/results` names its commit.

| Row | Limit | Result | Where |
|---|---|---|---|
| RMS amplitude error, 16 states, 57 to 64 GHz, into the front end's step-up | at most 0.6 dB | 0.43 dB | ff_cold |
| Isolation, off state, 60 GHz | at least 30 dB | 79.8 dB | ff_cold |
| Insertion loss, reference state, 60 GHz, into the step-up and termination (stretch) | at most 12 dB | 16.0 dB, missed (12.4 at tt, 10.3 at ff_cold) | ss_hot |
| Detector output, 0 dBm, reference state, 60 GHz (settled fall, a bound from below) | at least 20 mV | 241 mV (564 at tt) | ss_hot |
| Trip power, reference state, 60 GHz, transistors (`make trip60`) | -17 to -13 dBm | -14.54 dBm (`doc/results/trip60.md`, commit ef1d50c) | tt |
| Model trip against the transistor trip, 60 GHz (`make trip60`) | at most 0.5 dB | 0.30 dB (model -14.24 dBm) | tt |
| Trip at every corner, 60 GHz (model) | printed | -14.24 (tt), -12.22 (ss_cold), -10.84 (ss_hot), -15.29 dBm (ff_cold) | every corner |
| Trip spread over 57, 60 and 64 GHz (model) | printed | 0.71 to 1.99 dB | every corner |
| Trip drift at tt, -40 and 85 C against 27 C, 60 GHz (model) | within +/-0.5 dB | -0.09 and +1.22 dB, missed (listed in `signoff/pending`) | tt |
| Wrong alarm decisions at 60 GHz: four cases at tt, -9 and -21 dBm at the other corners | 0 | 0 | every corner |
| Alarm decision margin at 60 GHz | at least 1 mV | 13.2 mV (15.5 at tt) | ss_hot |
| Off state at 60 GHz: reflection of a +3 dBm sample (`make offstate60`) | at least -1 dB | -0.78 dB (`doc/results/offstate60.md`, commit ef1d50c) | ss_hot |
| Off state at 60 GHz: trim shift (`make offstate60`) | within +/-0.19 mV | -0.0002 mV | ff_cold |
| Calibration of both channels from EN, both codes checked on their own comparators | at most 40 cycles | 18 cycles at tt in CI; 20 (ss_cold), 19 (ss_hot), 17 (ff_cold) with `make calibration-dual` (`doc/results/calibration_dual.md`, commit ef1d50c) | every corner |
| Monitoring power, both channels and the logic | at most 60 uW | 57.11 uW: 55.26 uW of both front ends and 1.85 uW of the dual logic | tt |
| Dual logic bench failures, unknown outputs | 0 | 0, 0 | Icarus, RTL and netlist |
| Dual logic setup and hold slack, slow and fast corners, 5 % derate | at least 0 | 17.8 ns, 0.108 ns | routed logic |
| Dual logic routing violations | 0 | 0 | routed logic |

The other own rows (trim step 0.753 to 0.763 mV, SEARCH shift 0.377 to 0.382 mV, threshold 19.96
to 20.22 mV, BIAS_OK supply threshold 1.003 to 1.006 V, DAC settling 0.042 mV at tt, and the
residual mean, leakage trim error and states' trip error of the model) are given in the
datasheet. The states' trip error (stretch) is still missed at ss_hot.

Outside CI, `signoff/pending` also keeps the crossed corner of fast process, 85 C and 1.08 V,
where the off attenuator reflects -1.27 dB of a +3 dBm sample on the drawn core against the
-1 dB of its row (`signoff sim` at that corner on commit 45fcbcd, extracted, outside CI), with the
three attempts that did not reach it (`doc/design_notes.md`, section Crossed corners).

## Bench run times

The CI budget is 200 CPU-minutes and 30 minutes of wall time on eight cores, and 120 minutes on
two. The clean-clone run of commit b393121, with both channels, took 204.8 CPU-minutes (user and
system time of the whole `.ci/run`, measured with `/usr/bin/time`) and 28.0 minutes on eight
cores, 2 % over the CPU budget; the diecal sign-off's rows took 26.0 minutes of it and its
planted faults 1.5. The run before it (commit 30c663d) took 207.0 CPU-minutes and 31.7 minutes,
and the first one with both channels (commit 2c5d712) 252.9 and 36.6. A later clean-clone run of
commit 93e1893, whose benches differ from those of b393121 only by commit fc6d007 (one predicting
window in place of a table of two equal entries) and whose other changes are to documents, took
170.2 CPU-minutes (10,098.1 s user and 114.5 s system) and 22.6 minutes, within the budget, and
one of commit bf34304, with the same benches and a substrate tie added to the detector's layout,
took 76.2 CPU-minutes (4,503.7 s user and 70.0 s system) and 10.3 minutes. The 24 GHz channel
alone took 176.2 to 199.8 CPU-minutes in four clean-clone runs of the same benches (commits
d7a5d71 to 1b77c77), and the runs of 93e1893 and bf34304 differ by a factor of 2.2, so the
machine that a run lands on moves its total by up to that factor. What was cut, and what moved to
recorded make targets, is in `doc/design_notes.md`, section Benches. The whole run was not made
on two cores, where the CPU time of the run of b393121 would come to about 102 minutes if the
cores stay busy.

The drawn core's sign-off runs beside the channel's. signoff gives every run one core and every
ngspice run holds one thread, so each run's wall time below stands for its CPU time. With eight
runs at once they share the machine's memory, and a run can take up to a third longer than alone
(channel60 at ss_hot: 4.0 minutes alone with `signoff sim` on commit 93e1893 and 5.3 in the CI
run of that commit; 6.1 in the run of b393121 and 7.9 in that of 2c5d712).

<!-- Generated by python3 doc/bench_times.py build/signoff/diecal/spec, from the CI run of commit b393121; do not edit. -->
| Bench | Runs | Minutes, summed over the runs | Longest run, minutes |
|---|---|---|---|
| offset | 120 | 31.6 | 0.5 |
| channel60 | 4 | 26.4 | 7.7 |
| channel | 4 | 21.2 | 5.4 |
| calibration | 4 | 16.3 | 5.3 |
| ramp_enable | 4 | 14.4 | 5.2 |
| trim_settle | 4 | 9.7 | 3.2 |
| calibration_dual | 1 | 9.5 | 9.5 |
| offstate | 4 | 9.4 | 2.5 |
| calibration_mismatch | 2 | 8.4 | 4.3 |
| powerdown | 4 | 7.6 | 2.2 |
| bias_start | 4 | 6.1 | 1.7 |
| detector | 4 | 5.9 | 1.6 |
| logic_flow_dual | 1 | 5.5 | 5.5 |
| detector_bias_start | 7 | 5.1 | 1.0 |
| model | 7 | 4.9 | 1.1 |
| model60 | 6 | 4.6 | 1.2 |
| trip | 1 | 4.5 | 4.5 |
| logic_flow | 1 | 4.4 | 4.4 |
| trim_levels | 4 | 2.6 | 0.7 |
| comparator_tran | 4 | 1.5 | 0.4 |
| bias_enable | 4 | 1.1 | 0.4 |
| comp_noise | 4 | 0.9 | 0.2 |
| detector_noise | 4 | 0.7 | 0.2 |
| detector_bias_loop | 4 | 0.5 | 0.1 |
| logic_sim | 1 | 0.5 | 0.5 |
| atten_sp | 4 | 0.3 | 0.1 |
| bias_loop | 4 | 0.2 | 0.1 |
| atten60_sp | 4 | 0.2 | 0.1 |
| all | 219 | 204.0 | |

The longest single run is the dual calibration at tt, which also runs the dual logic alone on
transistors from its held monitoring state for its share of the monitoring power. The own rows with the longest
runs come first in `signoff/diecal.toml`, so that the last runs to start are short. The costs of
the benches and what was done about them are in `doc/design_notes.md`, section Benches.

## Using it

The channel is `circuits/diecal_channel.sp` (analog front end `diecal_afe` and the logic
`diecal_ctrl`). The blocks are one SPICE file each in `circuits/`, the logic is
`rtl/diecal_ctrl.sv`, and the benches are in `benches/`. The attenuator and the detector pair are
drawn by `layout/draw_core.py` from the kit's PCells. The model of the channel is
`model/diecal_model.py`; the `model` bench feeds it from block runs, and the `offset` and `trip`
benches use it beside their transistor runs. The logic's self-checking cocotb testbench is
`benches/logic_tests.py` (run by the `logic_sim` bench), and `flow/` holds the set-up of the
kit's stock OpenROAD flow that the `logic_flow` bench runs.

The dual-band monitor is `circuits/diecal_dual.sp`: the 24 GHz front end `diecal_afe`, the 57 to
64 GHz front end `diecal_afe60` and one logic block, `diecal_ctrl` built with CHANNELS = 2
(`build/rtl/diecal_ctrl_dual.*`). The logic is released once both front ends' BIAS_OK are high.
Its calibration from EN is the `calibration_dual` bench (`benches/calibration.py --dual`). The
60 GHz benches are the 24 GHz ones run with `--band 60`: `atten60_sp`, `channel60` (decisions
and detector output) and `model60` in CI, and the transistor trip and the off state as `make
trip60` and `make offstate60`.

| Port | Direction | Use |
|---|---|---|
| RFIN24, RFIN60 | in | Coupled samples of the two transmit outputs, 50 ohm |
| VREF | in | Reference of both front ends' bias |
| CLK, EN, RETRIM, RETRIM_PERIOD0, RETRIM_PERIOD1 | in | Shared by both channels |
| LVL24_0 to LVL24_3, LVL60_0 to LVL60_3 | in | Programmed level of each channel |
| DONE | out | Both channels calibrated and monitoring |
| ALARM24, ALARM60 | out | Sample above its channel's level |
| VDD, VSS | supply | |

Build the logic netlist, its Icarus image for co-simulation, the layouts of the drawn core with
their extraction, and run the tests:

    make all
    make test

Sign off the drawn core (DRC, LVS, extraction and its two rows, a few minutes) and the whole
specification (22.0 minutes of wall time on eight cores in the clean-clone CI run of commit
93e1893):

    signoff run signoff/core.toml
    signoff run signoff/diecal.toml

`make layout` writes the GDS files and the extracted netlists to `build/layout/`, and fails when
any part of a drawn cell's N+ Activ outside NWell lies more than 20 um from a substrate tie
(latch-up rule LU.b, which the kit's deck judges only per shape; measured by `diecal/ties.py`).
`make layout-plots` redraws the layout pictures in `doc/plots/`.

Seven longer runs are make targets whose outcome is recorded in `doc/results/`, failures too:
`make drift` holds each offset sample's draw while temperature and supply move to the far ends
of their ranges, `make calibration-transistors` runs the calibration with the logic's
transistors in place of its co-simulated netlist, `make trip-temperature` runs the transistor
trip search at -40 and 85 C at typical against the model, and `make retrim` enters a re-trim
from monitoring with a +3 dBm sample at ss_hot with the logic co-simulated. For the 57 to 64 GHz
channel, `make trip60` runs its transistor trip search at typical against the model, `make
offstate60` its off state with a +3 dBm sample at every corner, and `make calibration-dual` the
calibration of both channels at every corner.

The project needs the `signoff` command, which is installed on the design machines and in CI
and is not part of this repository, together with ngspice with its XSPICE Icarus bridge
(`ivlng`), Icarus Verilog, Yosys with read_slang, KLayout, OpenROAD with OpenROAD-flow-scripts
under `$FLOW_HOME` (`/opt/orfs/flow` when unset), the ihp-sg13g2 PDK under `$PDK_ROOT` (with its
KLayout PCell library), Python 3 with the packages in `requirements.txt` (cocotb among them) and
GNU make. `.ci/run` installs the packages and runs
everything above except the seven record targets. Only a run that ends with SIGNOFF PASS is signed
off. Until then the run ends SIGNOFF OPEN, and every item that is not met yet is listed with its
reason in `signoff/pending`.

## Documents

- `doc/datasheet.md`: the datasheet, with its curves.
- `doc/design_review.rst`: the findings of the plan's reviews and the runs that cover them.
- `doc/design_notes.md`: failures met during the design, with their causes and fixes.
- `doc/results/`: the recorded outcome of the make targets above.
