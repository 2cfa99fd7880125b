# Diecal

Diecal is a self-calibrating RF power-monitor channel for the transmitter of a 24 GHz radar
sensor chip, designed at transistor level on IHP SG13G2 with the open PDK. It samples the
coupled transmit output, compares it with a programmed level and raises ALARM when the sample
is above that level. A dual-function 4-bit attenuator sets the level in 1 dB steps and also
turns the path off, a square-law detector works against a matched replica, and a StrongARM
comparator with a 7-bit current trim makes the decision. The comparator offset is trimmed
again at every enable by a rounded successive-approximation search, with the attenuator off,
and with RETRIM high the search is repeated while monitoring, once every 64 to 4,096 cycles.
The detector's bias current rises with temperature, so that the trip holds over temperature.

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

Every figure below comes from the run of `.ci/run` on a clean clone of commit 10e8d1c
(`signoff run signoff/diecal.toml`, worst over the corners tt, ss_cold, ss_hot and ff_cold unless
a row names fewer) where that run finished the bench, and otherwise from the `signoff sim` run
that the row names. That CI run gives no verdict: it ran beside the record targets, with about
twice as many ngspice processes as cores, the `channel` bench passed its 25-minute time-out at
every corner, and the run was stopped while its planted faults ran, before its tt calibration and
trip had finished, to free the machine for the record targets. The time-outs have been raised
since, and no whole `.ci/run` has been made of the raised ones. The attenuator and the detector pair are simulated from their extracted
layout (Magic's capacitance extraction of `layout/draw_core.py`'s drawing, fingers joined per
device); the coils, the trim DAC, the comparator, the bias, the detector bias and the logic are
schematics. signoff's own table marks every row of `signoff/diecal.toml` as met on the schematic,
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
| Detector output, 0 dBm, reference state | at least 20 mV | 51.3 mV | ss_hot |
| Comparator noise, input-referred | at most 300 uV | 143 uV | ss_hot |
| Offset before trim, mean +/- 3 sigma, 30 samples | within +/-35.4 mV | -28.3 to 27.1 mV | tt, 85 C, 1.32 V |
| Offset after trim with noise, mean +/- 3 sigma, 30 samples (model fed by the transistor samples, each with its own DAC) | within +/-1.5 mV | -1.38 to 1.36 mV | tt, 85 C, 1.32 V |
| Calibration time from EN | at most 40 cycles | 20 cycles (17 at ff_cold, 19 at ss_hot) | ss_cold |
| Wrong alarm decisions, four cases | 0 | 0 at every corner in the bench's own runs (`signoff sim ... channel`, commits 09f2fe0 to 21f6fbd, before the detector bias), and 0 at ss_cold with it (commit ab52d1c, margin 17.0 mV); timed out in the CI run | every corner |
| Trip power, reference state | -17 to -13 dBm | -14.00 dBm (`signoff sim ... trip --corner tt`, circuits of commit a1d2afc) | tt |
| Supply power while monitoring | at most 30 uW | about 28.9 uW: 27.57 uW of channel with the detector bias and 1.32 uW of logic with the re-trim, from two `signoff sim ... calibration --corner tt` runs (datasheet) | tt |
| Power-down current at 85 C (stretch) | at most 500 nA | 2,551 nA, missed (536 at tt, 124 at ss) | ff_cold |
| Bias loop phase margin | at least 60 deg | 64.1 deg | ff_cold |
| Model trip against the transistor trip | at most 0.5 dB | 0.30 dB (model -13.70 dBm, `signoff sim ... trip --corner tt`, circuits of commit a1d2afc) | tt |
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
| Transistor trip at -40 and 85 C against the model (`make trip-temperature`) | within 0.5 dB | 0.24 and 0.41 dB | tt |
| Detector bias start-up faults, every corner and three mismatch seeds at -40 C | 0 | 0 (`signoff sim ... detector_bias_start`, commit 94f5643 onward) | every corner |
| Detector bias settle to 0.5 % after BIAS_OK | at most 6 us | 4.34 us | ss_cold |
| Detector bias loop phase margin | at least 60 deg | 77.4 deg | ff_cold |
| Re-trim from monitoring with a +3 dBm sample, code against the no-RF code (`make retrim`) | within one step | 0 steps, OUTP 623 mV low when the attenuator turned off (`doc/results/retrim.md`, commit cf10e85, logic co-simulated) | ss_hot |
| Re-trim blind time at 4,096 cycles | at most 1 % | 0.22 % | logic bench and `make retrim` |
| Alarm decision margin past the turnover | at least 1 mV | 11.9 mV (`signoff sim ... channel`, the bench's own runs) | ss_hot |
| Trim DAC step error at the carries into bits 4 to 6, 3 sigma (stretch) | within +/-0.5 LSB | -2.35 to 1.75 LSB, missed | tt, -40 C |
| Superposition of the trim DAC's bit weights | within +/-0.5 uV | -1.46 to 1.38 uV, missed (listed in `signoff/pending`) | tt, 85 C, 1.08 V |

The other own rows (trim step 0.753 to 0.763 mV, SEARCH shift 0.377 to 0.382 mV, threshold 19.96
to 20.22 mV, BIAS_OK supply threshold 1.003 to 1.006 V, DAC settling 0.042 mV at tt, and the
residual mean, leakage trim error and states' trip error of the model) are given in the
datasheet. The states' trip error (stretch) is still missed at ss_hot.

Outside CI, `signoff/pending` also keeps the crossed corner of fast process, 85 C and 1.08 V,
where the off attenuator reflects -1.27 dB of a +3 dBm sample on the drawn core against the
-1 dB of its row (`signoff sim` at that corner on commit 45fcbcd, extracted, outside CI), with the
three attempts that did not reach it (`doc/design_notes.md`, section Crossed corners).

## Bench run times

The CI budget is 200 CPU-minutes and 30 minutes of wall time on eight cores. The run of commit
10e8d1c did not meet it. Its offset bench took about 98 minutes summed over its 120 runs and the
channel bench passed 19 minutes a corner, both with about twice as many processes as cores on the
machine, so these are wall minutes of loaded runs and not CPU time. Run alone, the benches cost
about (CPU-minutes, from `signoff sim` runs on a quiet machine, as named):

| Bench | CPU-minutes | Run |
|---|---|---|
| offset (120 runs) | about 50 (25 s a sample) | `signoff sim ... offset --samples 2` at -40 C, 1.08 V |
| channel (4 corners) | 30.6 | `signoff sim ... channel`, one corner at a time |
| calibration (tt with the logic's power run, Gear) | 15.7 at tt, about 3.5 a corner elsewhere | `signoff sim ... calibration` |
| ramp_enable (3 corners that finish) | 20 | `signoff sim ... ramp_enable` |
| trip (with the model's block runs) | 13.5 | CI run of commit d917658 |
| offstate (both finger forms) | about 9 | `signoff sim ... offstate` at tt and ss_hot |
| others | about 45 | CI run of commit d917658 and the block runs above |

That is about 185 CPU-minutes of benches without the offset bench's new cost, and about 205 with
it, so the whole `.ci/run` is over its 200 CPU-minute budget. The offset bench's operating points
became slower with the self-biased detector bias in the circuit (`doc/design_notes.md`, section
Decision margin, DAC weights and finger form). On two cores the same CPU time comes to about 105
minutes of wall time, an estimate that was not run.

## Using it

The channel is `circuits/diecal_channel.sp` (analog front end `diecal_afe` and the logic
`diecal_ctrl`). The blocks are one SPICE file each in `circuits/`, the logic is
`rtl/diecal_ctrl.sv`, and the benches are in `benches/`. The attenuator and the detector pair are
drawn by `layout/draw_core.py` from the kit's PCells. The model of the channel is
`model/diecal_model.py`; the `model` bench feeds it from block runs, and the `offset` and `trip`
benches use it beside their transistor runs. The logic's self-checking cocotb testbench is
`benches/logic_tests.py` (run by the `logic_sim` bench), and `flow/` holds the set-up of the
kit's stock OpenROAD flow that the `logic_flow` bench runs.

Build the logic netlist, its Icarus image for co-simulation, the layouts of the drawn core with
their extraction, and run the tests:

    make all
    make test

Sign off the drawn core (DRC, LVS, extraction and its two rows, a few minutes) and the whole
specification (about 30 minutes of wall time on eight cores):

    signoff run signoff/core.toml
    signoff run signoff/diecal.toml

`make layout` writes the GDS files and the extracted netlists to `build/layout/`, and `make
layout-plots` redraws the layout pictures in `doc/plots/`.

Four longer runs are make targets whose outcome is recorded in `doc/results/`, failures too:
`make drift` holds each offset sample's draw while temperature and supply move to the far ends
of their ranges, `make calibration-transistors` runs the calibration with the logic's
transistors in place of its co-simulated netlist, `make trip-temperature` runs the transistor
trip search at -40 and 85 C at typical against the model, and `make retrim` enters a re-trim
from monitoring with a +3 dBm sample at ss_hot with the logic co-simulated.

The project needs the `signoff` command, which is installed on the design machines and in CI
and is not part of this repository, together with ngspice with its XSPICE Icarus bridge
(`ivlng`), Icarus Verilog, Yosys with read_slang, KLayout, OpenROAD with OpenROAD-flow-scripts
under `$FLOW_HOME` (`/opt/orfs/flow` when unset), the ihp-sg13g2 PDK under `$PDK_ROOT` (with its
KLayout PCell library), Python 3 with the packages in `requirements.txt` (cocotb among them) and
GNU make. `.ci/run` installs the packages and runs
everything above except the four record targets. Only a run that ends with SIGNOFF PASS is signed
off. Until then the run ends SIGNOFF OPEN, and every item that is not met yet is listed with its
reason in `signoff/pending`.

## Documents

- `doc/datasheet.md`: the datasheet, with its curves.
- `doc/design_review.rst`: the findings of the plan's reviews and the runs that cover them.
- `doc/design_notes.md`: failures met during the design, with their causes and fixes.
- `doc/results/`: the recorded outcome of the make targets above.
