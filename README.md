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

Every figure below is from the run of `.ci/run` on a clean clone of commit d917658
(`signoff run signoff/diecal.toml`, worst over the corners tt, ss_cold, ss_hot and ff_cold unless a
row names fewer). The attenuator and the detector pair are simulated from their extracted layout
(Magic's capacitance extraction of `layout/draw_core.py`'s drawing, fingers joined per device);
the coils, the trim DAC, the comparator, the bias and the logic are schematics. signoff's own
table marks every row of `signoff/diecal.toml` as met on the schematic, because each bench also
holds blocks that are not drawn; its run folder holds the extracted `atten.spice` and
`detector.spice` that were simulated. Noise figures are estimates from `.noise`. The whole
channel runs with every analog block on transistors and the logic as its gate-level netlist
co-simulated in Icarus, because ngspice stops runs with the logic's transistors (see
`signoff/pending`). Rows marked model come from `model/diecal_model.py`, fed by block runs at the
same corner. The run ended SIGNOFF OPEN, with the one item not met listed in `signoff/pending` as
a tool item, and `signoff run signoff/core.toml` (DRC, LVS, extraction and the two rows of the
drawn blocks) ended SIGNOFF PASS. All four planted faults were caught.

| Row | Limit | Result | Where |
|---|---|---|---|
| RMS amplitude error, 16 states, 22 to 26 GHz | at most 0.6 dB | 0.50 dB | ss_hot |
| Isolation, off state, 24 GHz | at least 30 dB | 79.7 dB | ss_hot |
| Insertion loss, reference state, 24 GHz (stretch) | at most 6 dB | 8.9 dB, missed (5.8 at ff_cold, 6.9 at tt) | ss_hot |
| Detector output, 0 dBm, reference state | at least 20 mV | 38.2 mV | ss_hot |
| Comparator noise, input-referred | at most 300 uV | 143 uV | ss_hot |
| Offset before trim, mean +/- 3 sigma, 30 samples | within +/-35.4 mV | -23.2 to 21.9 mV | tt, -40 C, 1.32 V |
| Offset after trim with noise, mean +/- 3 sigma, 30 samples (model fed by the transistor samples) | within +/-1.5 mV | -1.20 to 1.22 mV | tt, 85 C |
| Calibration time from EN | at most 40 cycles | 20 cycles (17 at ff_cold) | ss_cold |
| Wrong alarm decisions, four cases | 0 | 0 | every corner |
| Trip power, reference state | -17 to -13 dBm | -14.10 dBm | tt |
| Supply power while monitoring | at most 30 uW | 26.6 uW (25.7 from the co-simulated channel, 0.87 from the logic alone on transistors) | tt |
| Power-down current at 85 C (stretch) | at most 500 nA | 2,042 nA, missed (478 at tt, 127 at ss) | ff_cold |
| Bias loop phase margin | at least 60 deg | 64.1 deg | ff_cold |
| Model trip against the transistor trip | at most 0.5 dB | 0.30 dB (model -13.80 dBm) | tt |
| Detector responsivity at the trip (model, stretch) | printed | 860, 484 and 292 mV/mW at -40, 27 and 85 C | tt |
| Logic bench failures, unknown outputs after reset | 0 | 0, 0 | Icarus, RTL and netlist |
| Logic setup and hold slack, slow and fast corners, 5 % derate | at least 0 | 18.1 ns, 0.119 ns | routed logic |
| Logic routing violations | 0 | 0 | routed logic |

The project's own rows, from the same run:

| Row | Limit | Result | Where |
|---|---|---|---|
| Calibration with mismatch on, two fixed seeds | at most 40 cycles, final code checked | 18 cycles | tt |
| DAC settling, 500 ns after a code, SEARCH or TH_EN change | at most 0.19 mV | 0.111 mV | ss_hot |
| Trim step | 0.675 to 0.825 mV | 0.751 to 0.761 mV | every corner |
| SEARCH shift | 0.3 to 0.45 mV | 0.375 to 0.381 mV | every corner |
| Threshold | 19 to 21 mV | 19.9 to 20.2 mV | every corner |
| Detector output noise (stretch) | at most 180 uV | 156 uV | ff_cold |
| Wrong comparator decisions at +/-1 and +/-5 mV | 0 | 0 | every corner |
| Reflection of a +3 dBm sample in the off state | at least -1 dB | -0.93 dB | ss_hot |
| Trim shift from a +3 dBm sample in the off state | within +/-0.19 mV | 0.0001 mV | ss_cold |
| BIAS_OK rises other than once, or early, at enable | 0 | 0 | every corner |
| BIAS_OK supply threshold, 1 V/ms ramp | 0.95 to 1.06 V | 1.003 to 1.006 V | every corner |
| DONE, ALARM or a code other than 64 before BIAS_OK on a ramp with EN high | 0 | 0 at tt, ss_hot and ff_cold; ss_cold stopped by ngspice (pending) | |
| Mean trim residual from the measured step and search unit (model) | within +/-0.19 mV | 0.000 mV | every corner |
| Trim error from a +3 dBm sample leaking through the off state (model) | at most 190 uV | 0.09 uV | ss_cold |
| Worst trip error over the 16 states, 24 GHz (model, stretch) | within +/-0.5 dB | 1.24 dB, missed (0.31 at tt) | ss_hot |

In the same run the model puts the tt trip at -16.32 dBm at -40 C and -11.59 dBm at 85 C, 2.5 dB
below and 2.2 dB above its 27 C trip, as the weak-inversion pair's responsivity falls with temperature. The
datasheet gives the model's figures at every corner.

Outside CI, `signoff/pending` also keeps the crossed corner of fast process, 85 C and 1.08 V,
where the off attenuator reflects -1.27 dB of a +3 dBm sample on the drawn core against the
-1 dB of its row (`signoff sim` at that corner on commit 45fcbcd, extracted, outside CI), with the three attempts that did not reach it (`doc/design_notes.md`, section
Crossed corners).

## Bench run times

The whole `.ci/run` of commit d917658 on a clean clone took 184 CPU-minutes (user plus system)
and 26 minutes 22 seconds of wall time on this eight-core machine (`/usr/bin/time`), 218 tests
passed, and the two sign-off runs, which `.ci/run` starts side by side, ended SIGNOFF PASS (core)
and SIGNOFF OPEN (diecal). The table gives each bench's minutes in that run, per corner, taken
from the file times of its run folders. signoff runs one ngspice thread a run and up to eight
runs at once, so these are wall minutes of each run, within a few percent of its CPU time except
for `trip`, whose two search windows and two confirmation windows run as two parallel processes
each, and `logic_flow`, which gives the OpenROAD flow two threads. This is a benchmark, not a
timed test. The figures set each bench's `minutes` in `signoff/diecal.toml` with margin.

The same machine runs the same code at different speeds. Commit ea1d804 took 172 CPU-minutes and
25 minutes 24 seconds, and two runs of commit fe7db55, with the same benches and figures, took
198 and 201 CPU-minutes and 29 minutes 29 seconds and 29 minutes 51 seconds, every bench about
15 % slower. The offset bisection was then cut to eight decisions with an earlier clock edge and
the two sign-off runs were put side by side, which gives the figures above with the host still
at its slower speed (the channel bench took 62 minutes here against 54 in the run of ea1d804). A
run of commit 35bcf6f in between, with coarser steps in the bisection, lost three offset samples
and ended SIGNOFF FAIL (`doc/design_notes.md`, section Model). The last clean-clone run, of commit
d5e29a5 (a tidy of the model's code after d917658), gave every figure of the run of d917658 again
in 188 CPU-minutes and 27 minutes 9 seconds, and ended SIGNOFF PASS (core) and SIGNOFF OPEN
(diecal).

| Bench | tt | ss_cold | ss_hot | ff_cold | Sum |
|---|---|---|---|---|---|
| channel | 14.6 | 16.3 | 15.3 | 15.4 | 61.7 |
| offset (30 samples at each of 4 conditions, tt) | 30.7 in 120 runs | | | | 30.7 |
| calibration (tt with the logic's power run) | 9.8 | 3.2 | 2.9 | 3.4 | 19.3 |
| ramp_enable (logic on transistors; ss_cold stops at 9.56 us) | 3.8 | 3.0 | 3.5 | 4.2 | 14.6 |
| trip (with the model's block runs) | 13.5 | | | | 13.5 |
| detector | 1.5 | 1.9 | 1.6 | 1.9 | 6.9 |
| calibration_mismatch (2 samples, tt) | 6.7 | | | | 6.7 |
| powerdown (85 C, logic on transistors) | 1.2 | 1.1 | 1.1 | 1.3 | 4.7 |
| trim_settle | 1.0 | 1.2 | 0.9 | 1.4 | 4.5 |
| offstate | 1.0 | 1.1 | 1.0 | 1.0 | 4.2 |
| logic_flow (no corner, two threads) | 3.8 | | | | 3.8 |
| model (tt at -40, 27 and 85 C as well) | 2.3 | 0.4 | 0.3 | 0.3 | 3.3 |
| bias_start | 0.7 | 0.8 | 0.7 | 0.6 | 2.8 |
| trim_levels, comparator_tran, comp_noise, bias_enable, atten_sp, detector_noise, bias_loop, logic_sim | 1.2 | 1.1 | 1.0 | 1.0 | 4.3 |

`signoff run signoff/core.toml` took about 3 minutes of wall time beside the channel's run (DRC
33 s, the `atten_sp` and `detector` rows 116 s, the planted layout fault 10 s), and the three
planted faults of `signoff/diecal.toml` 57 s. The carrier windows of `channel`, `trip` and
`detector` set most of the time: a nanosecond of 24 GHz carrier at a fixed 3 ps step costs about
3 CPU-seconds, and the detector's 64 ns output time constant sets how long each window must be.
On two cores the same CPU time comes to about 95 minutes of wall time, an estimate that was not
run.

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
