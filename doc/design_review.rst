Design review
=============

The plan was reviewed twice before and during the first circuit, and the first cut was then
reviewed as built. Each finding below is a failing case, with its severity, the fix and the run
that covers it. The first review (R1 to R9) came before any design work. The second (S1 to S5)
was done by reading the plan and the specification, with no simulation, and its cases were then
checked against the circuits and logic as built. The third (C1 to C9) read and ran the first cut
on transistors. The fourth (F1 to F10) read and ran the built channel with its drawn core, and the
extensions beyond the specification were reviewed from their plan (E1 to E5). Runs named "CI" are the sign-off run of `.ci/run` on a clean clone, on the
schematic; the README names its commit.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A plain 7-bit search truncates, so the residual has a mean of half a step (0.375 mV)
       and mean plus 3 sigma reaches 1.63 mV.
     - high
     - SEARCH adds one DAC unit on OUTN during the search, so the search rounds.
     - ``trim_levels`` prints the levels at codes 63 to 65 with SEARCH off and on;
       ``tests/test_search.py`` and ``tests/test_afe.py`` check a centred residual for
       offsets of both signs; the ``model`` bench prints the mean residual from the measured
       step and search unit at every corner (row ``residual_mean``), and the planted fault
       ``search_unit_doubled`` moves it to minus half a step.
   * - R2
     - Large gate-bias resistors put kT/C of the gate on each detector input, multiplied
       by gm·RL, and the residual grows to 1.6 to 3.4 mV.
     - high
     - Gate resistors of 2 kOhm from one node decoupled by 3 pF.
     - ``detector_noise`` prints the differential output noise against the 180 uV budget.
       It read 202 uV at tt with a 1 pF output filter, and reads 144 to 156 uV over the
       corners with 2 pF (C3).
   * - R3
     - The bias loop's margin falls from 70 to about 54 degrees at ff_cold, and the cure
       slows start-up at ss_cold.
     - medium
     - Phase margin designed at ff_cold. The settle wait, 24 cycles at first, is 6 cycles
       since BIAS_OK waits for the currents (C4).
     - ``bias_loop`` at every corner (row ``bias_stability``); ``calibration`` prints the
       time from EN to BIAS_OK, the settle time and DONE at every corner, and the wait was
       sized from it (C4).
   * - R4
     - With EN high during the supply ramp the flops come up at random and DONE with a
       stray code raises ALARM.
     - medium
     - BIAS_OK holds the logic in reset, unused states return to reset.
     - ``ramp_enable`` ramps the supply with EN tied high and the logic on transistors, and
       counts DONE, ALARM or a code other than 64 before BIAS_OK (row ``ramp_with_enable``:
       no fault where ngspice finishes the ramp; the corners that it stops are pending with
       a tool reason). ``tests/test_logic_reset.py`` runs the logic's netlist in Icarus from
       unknown registers with BIAS_OK low and finds every output known and at reset, and
       the ``logic_sim`` bench's reset case does the same on the RTL and the netlist (row
       ``logic_reset``) and deposits the unused state (row ``logic_bench``).
   * - R5
     - The RF benches were priced at 8 and 15 minutes, and any logic in them or 150 ns
       carrier windows pass the run limit.
     - medium
     - ``channel`` and ``trip`` hold no logic cells, and each carrier window is sized to its
       row (15 to 130 ns, see the design notes).
     - One timed tt run of each bench, recorded in the README.
   * - R6
     - The off-state function case can't occur after calibration.
     - medium
     - Cases are RF off, the reference state at -9 and -21 dBm and the 15 dB state at -9 dBm.
     - ``channel``, row ``function``, at every corner.
   * - R7
     - At 30 dB of isolation a 0 dBm sample moves the trim by 1.6 mV during the search.
     - medium
     - Isolation planned at 50 dB with OFF closed.
     - ``atten_sp`` prints the isolation, and the ``model`` bench the trim error that a
       +3 dBm sample, the largest that the datasheet allows during the search, leaks through
       the off state (row ``leak_trim_error``).
   * - R8
     - The level plan used the exponential limit, and at IC 0.2 the tt trip lands near
       -12.7 dBm.
     - medium
     - Detector at W/L 80 (IC near 0.05) with Cc over five times the gate capacitance.
     - ``trip`` (row ``function_tt``); ``detector`` prints the slope at the trip level.
   * - R9
     - The clock still runs into the logic in power-down, 0.7 uA over the stretch row.
     - low
     - An sg13g2_lgcp_1 gates the clock while EN is low.
     - ``powerdown`` at 85 C with the clock running (stretch row, 2.2 uA at ff_cold).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A logic that keeps a trial bit when CMP is high runs the search to code 127 from
       zero offset, yet DONE still rises at cycle 33 and no row sees it.
     - high
     - The calibration bench gives its cycle count only when the channel's own comparator,
       fired at the logic's final code and its neighbours in the same run, turns over within
       one step of that code, and ALARM stays low with no RF. A wrong keep rule runs to code
       0 or 127 and leaves the row unmeasured.
     - ``calibration`` at every corner and ``calibration_mismatch`` (C2, C8), with the logic
       co-simulated; the check now fires the channel's own comparator.
   * - S2
     - On a 1 V/ms supply ramp BIAS_OK rose at a low supply and the search ran with a
       half-size DAC step, leaving 8 mV of offset.
     - medium
     - BIAS_OK also waits for VDD to pass about 1.0 V, by comparing a VDD divider with VREF.
     - ``bias_start`` ramps the supply slowly and prints the supply at which BIAS_OK rises.
   * - S3
     - The bit order of ATT and REF was undefined, so the logic and the attenuator could
       disagree by up to 7 dB with every row passing.
     - medium
     - Bit i of ATT and REF is the 2^i dB section, in one table of control words that
       the RTL decode, ``atten_sp`` and ``channel`` share.
     - ``tests/test_states.py``; ``atten_sp`` and ``channel`` read the table.
   * - S4
     - The detector pair's offset falls as 1/T while the trim step holds, so a trim made
       cold is 1.6 mV sigma off when the chip is hot.
     - medium
     - The offset bench holds each sample's trim while temperature and supply move to the
       far ends of their ranges and prints the drift, and the datasheet says when EN must
       be cycled.
     - ``make drift`` (``drift_mv`` beside ``offset_mv``, 30 samples at each end of the
       ranges), recorded in ``doc/results/offset_drift.md``; it left CI to save its time (C6).
   * - S5
     - LVL changing near the capturing edge can select 0000 for one cycle and raise a
       false alarm.
     - medium
     - The logic accepts a new LVL only after two equal consecutive samples, one cycle of
       extra latency, stated in the datasheet.
     - The ``logic_sim`` bench: a one-sample glitch never reaches REF and ATT, a word held
       for two samples does, and random words change 5 ns around the capturing edge.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The DAC's switch drivers ran from the IDAC node (0.38 V at tt), so a switch took
       microseconds to turn on. 500 ns after 64 to 96 the output was 12.4 mV short, and
       the threshold leg 19.7 mV short after DONE. Every bench started its trials from an
       operating point, so none saw it.
     - high
     - Drives from VDD, a cascode on IDAC holds each sink drain at the reference level, and
       the SEARCH unit and threshold leg run into VDD through dump switches while off.
     - ``trim_settle`` at every corner: search trial sequences, then SEARCH and TH_EN, from
       kit inverters at 1 MHz against each state's operating point (row ``trim_settle``,
       at most 0.19 mV).
   * - C2
     - With no offset every trial is cleared, so the nominal calibration run can't show a
       wrong keep rule or a slow DAC.
     - high
     - A calibration run with mismatch on, at three fixed seeds at tt.
     - ``calibration_mismatch`` (row ``calibration_mismatch``): the seeds give offsets of
       -4, -13 and +2 steps, and each count is given only when the final code passes the
       check of S1.
   * - C3
     - Counting noise in the last search decision and in use, the residual after trim was
       1.40 mV at 3 sigma at tt and 1.61 mV at ss_hot before any DAC error.
     - high
     - Comparator integration capacitors from 600 to 800 fF, its precharge devices from
       1/0.13 to 8/1 um (the estimate holds them on as the pair's load, and their flicker
       noise was over half of it), detector output filter from 1 to 2 pF.
     - ``comp_noise`` and ``detector_noise`` at every corner; the estimate with its terms is
       in the design notes (1.01 to 1.08 mV against 1.2 mV).
   * - C4
     - The row counts from EN, and with a 24-cycle wait DONE came near cycle 36 at tt and
       38 at ss_cold.
     - medium
     - The wait is 6 cycles, sized from the settle time after BIAS_OK at ss_cold (1.7 us)
       with over four times margin.
     - ``calibration`` at every corner prints the time from EN to BIAS_OK, the settle time,
       the start of the search and DONE (row ``calibration``), and fails when the search
       starts with the output more than a quarter step off its settled level.
   * - C5
     - The off state is a reflective open, so a large sample during the search swings the
       input by the source's open-circuit amplitude. At +10 dBm the input junctions clamp,
       half the power is absorbed and a switch sees 2.4 V.
     - medium
     - The datasheet allows at most +3 dBm during the search, with the device voltages
       behind it. The attenuator is unchanged.
     - ``offstate`` at every corner at +3 dBm (rows ``offstate_reflection``, at least -1 dB,
       and ``offstate_trim_shift``, under a quarter step); a sweep to +10 dBm is in the
       design notes. At the crossing of ff, 85 C and 1.08 V the reflection reads -1.33 dB,
       which stays listed in ``signoff/pending``.
   * - C6
     - A clean-clone CI of the first cut used 365 CPU-minutes, with every calibration run
       stopping early.
     - medium
     - The logic is co-simulated, the offset sample bisects a comparator alone, the drift
       runs are ``make drift``, the carrier windows are sized to each row, the wait is
       shorter, and the power-down and ramp runs are apart.
     - The CI run, with each bench's CPU time in the README.
   * - C7
     - With EN low after a supply ramp, OKA and OKB floated near the ready gate's threshold,
       so BIAS_OK pulsed high at enable for 194 ns at ss_cold and 97 ns at ff_cold.
     - high
     - CA and CB held at VDD and OKA and OKB at VSS while EN is low.
     - ``bias_enable`` at every corner (row ``bias_enable``: one rise, after the reference
       current passes half its value).
   * - C8
     - The calibration bench read its replica comparator 10 ns after the edge. At the slow
       corners the replica never decided, and the bench expected code 71 where the channel
       rightly found 64.
     - medium
     - No replica. The check fires the channel's own comparator from held lines, reads it
       40 ns after the edge with its latch nodes, and fails when the latch has not decided.
     - ``calibration`` and ``calibration_mismatch``; ``tests/test_calibration.py`` fails an
       undecided latch.
   * - C9
     - At ff_cold ALARM rose for the first cycle after DONE with no RF, because the threshold
       leg turned on as slowly as the switches of C1.
     - medium
     - The fix of C1.
     - ``calibration`` at every corner gives no count when ALARM rises after DONE with no RF;
       ``trim_settle`` covers the leg 500 ns after DONE.

Review of the built channel and of the extensions
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The trim DAC's step at the 63 to 64 carry is 0.73 +/- 0.45 mV over the 120 offset
       samples and four samples are not monotonic there, while ``offset_trimmed`` trimmed every
       sample with a linear DAC.
     - high
     - Each sample's seven bit weights are read in the same run from the bits' currents at codes
       63 to 65 and the transresistance of the 63 to 65 step, and the sample is trimmed with its
       own DAC in the model's noisy search. Their superposition is its own row, missed at 1.46 uV
       against 0.5 uV and listed in ``signoff/pending``. The DAC's units are resized or its top
       bits segmented when it is drawn.
     - ``offset`` (rows ``offset_trimmed`` and the stretch row ``carry_step_error``, 3 sigma
       over the samples against 0.5 LSB); ``tests/test_search.py`` and
       ``tests/test_offset.py``.
   * - F2
     - At ss_hot the ``ref_above`` alarm was decided with OUTP - OUTN 0.32 mV past the
       turnover, averaged over 5 ns before the edge, against 12.59 mV settled.
     - high
     - Each case starts from the settled output that a 5 ns carrier window predicts, a 10 ns
       window checks that it stays within 0.2 mV, and the comparator decides there.
     - ``channel`` at every corner (row ``decision_margin``, at least 1 mV);
       ``tests/test_channel.py``.
   * - F3
     - At ff and 85 C the 2.04 uA of power-down current split as 1.03 uA of logic, 0.68 uA of
       detector supply and the pair's leakage, and the DAC's dump and steering switches stayed
       on with EN low.
     - low
     - Every switch drive of the DAC is a NOR with ENB. The loads still carry 0.28 uA each from
       the pair and cascode leakage, and the logic's leakage remains; both are named in the
       datasheet.
     - ``powerdown`` at every corner at 85 C (stretch row ``powerdown_current``).
   * - F4
     - The transistor-logic calibration record dated from before the drawn core, the ss_cold
       ramp stops before BIAS_OK passes 0.1 V, and the ramp bench sampled the code once, 50 ns
       before BIAS_OK.
     - medium
     - ``make calibration-transistors`` run again and recorded with its log lines; the pending
       reason says that the ss_cold ramp covers none of the row's window; the ramp bench checks
       DONE, ALARM and the code at every point before BIAS_OK.
     - ``ramp_enable`` at every corner (row ``ramp_with_enable``); the record in
       ``doc/results``.
   * - F5
     - The joined-finger netlist gives -0.93 dB of off-state reflection at ss_hot, the finger-
       by-finger one -0.99 dB, against -1 dB.
     - medium
     - The off-state bench runs both forms and holds the worse of each figure.
     - ``offstate`` at every corner (rows ``offstate_reflection`` and ``offstate_trim_shift``);
       ``tests/test_offstate.py``.
   * - F6
     - Rows said schematic where their benches simulate the extracted detector, or both drawn
       blocks.
     - low
     - Row texts, README and datasheet name the extracted blocks.
     - Read in ``signoff/diecal.toml`` and the datasheet.
   * - F7
     - The +3 dBm limit was stated for the search only, while at LVL 15 the trip itself is +0.9
       to +2.3 dBm.
     - medium
     - The datasheet states the largest sample for every state of the channel. With the shaped
       bias the LVL 15 trip is +1.3 dBm at tt and +3.1 dBm at ss_hot in the model, above the
       limit, so the datasheet says that LVL 15 does not protect RFIN on a slow, hot part and
       that LVL 14 (+1.7 dBm at ss_hot) is the highest level that alarms below it at every
       corner.
     - The datasheet's absolute maximum ratings, from the ``model`` bench's state trip errors
       (CI run of commit d7a5d71); ``offstate`` and the model's ``leak_trim_error``.
   * - F8
     - The S-parameter tests built only symmetric networks, so swapped columns would pass.
     - medium
     - A one-way network with S11 unlike S22 and S21 unlike S12 goes through the file reader,
       the reductions and the model's termination gain.
     - ``tests/test_sparams.py`` and ``tests/test_model.py``.
   * - F9
     - ngspice lower-cases the d_cosim ``.model`` line, so a clone under a path with capitals
       loaded no logic and ngspice still exited 0.
     - high
     - The co-simulated benches load a lower-case copy of the logic image from their run folder
       and stop when the image does not load.
     - ``tests/test_cosim_load.py``: a run from a path with capitals, and a missing image that
       fails.
   * - F10
     - The +3 dBm rating gave off-state voltages alone; while monitoring, the input switches'
       gates follow the sample past 1.6 V to bulk.
     - low
     - The datasheet says so.
     - No run: no requirement sets a rating; ``offstate`` reads the off state.
   * - E1
     - At 60 GHz four bypass switches 2.5 times narrower put the reference-state loss near 11.6
       dB at tt, so the trip would land near -9 dBm.
     - breaks own rows
     - Loss budgeted at 12 to 13 dB and the trip placed by a passive step-up into 150 to 200
       Ohm at the detector gate. The detector's input proved to be 92.5 fF with about 850 Ohm
       across it, not 35 fF, so a plain L-section could not reach 50 Ohm. The built step-up is a
       high-pass L-C-L (76 pH, 32 fF, 60 pH) into 1 kOhm, which with the coil and the detector is
       194 Ohm at tt, 6.1 dB of voltage step-up with a gate share of 0.91 to 0.93.
     - ``atten60_sp`` at every corner into the front end's own step-up and termination (rows
       ``rms_error_60``, ``isolation_60``, stretch ``insertion_loss_60``); ``trip60`` at tt
       against -17 to -13 dBm and the model (rows ``function_tt_60``, ``model_agreement_60``);
       ``channel60`` at every corner (row ``detector_out_60``); ``model60`` (rows
       ``trip_corners_60``, ``trip_band_60``, ``trip_drift_60``).
   * - E2
     - BIAS_OK waiting for half the 27 C current of a current shaped as T^2.5 could hold the
       reset for good at -40 C, and release it at a third of the final current at 85 C.
     - high
     - The detector bias raises a core-started flag near a fifth of the 27 C current, and
       BIAS_OK waits for it and for the reference checks. The settle to 0.5 % after BIAS_OK is
       measured at every corner against the logic's wait.
     - ``detector_bias_start`` at every corner and with three mismatch seeds at -40 C (rows
       ``detector_bias_start``, ``detector_bias_start_mismatch``, ``detector_bias_settle``);
       ``calibration`` at every corner.
   * - E3
     - The 60 GHz channel's transistor windows would take CI near 300 CPU-minutes.
     - breaks the CI budget
     - Predicted settled windows, the four cases at tt only, and the rest from the model or
       recorded targets. A 60 GHz window was timed first (9.9 CPU-seconds a nanosecond at
       14 points a period). The 60 GHz carrier runs at 2 ps steps with its source prewarped
       for the trapezoidal rule, the comparator decides every carried case on the checked
       output with the carrier off, and the logic's share of the monitoring power comes from
       a run started in its monitoring state.
     - The README's per-bench table from the clean-clone run, and its whole CPU time.
   * - E4
     - A re-trim that starts while the transmitter is over its level puts up to +6 dBm on the
       off attenuator, and leaving monitoring with +3 dBm needs 8.2 output time constants
       before the first trial.
     - high
     - A re-trim waits while ALARM is high, and its first trial comes after a wait of whole
       cycles once the attenuator is off.
     - ``make retrim`` at ss_hot, co-simulated, entered with a +3 dBm sample (rows
       ``retrim_sample_code`` and ``retrim_blind``, recorded in ``doc/results/retrim.md``);
       the logic bench's deferred re-trim and blind-time cases in CI.
   * - E5
     - The square law's exponent m = 2.5 leaves the trip's drift near the row's limit, and a
       larger m raises the detector noise at 85 C.
     - costs own margin
     - m fitted from the model's curves at the shaped current (near 3.1), and the detector's
       gate resistors brought from 2 to 1 kOhm first.
     - ``model`` at tt at -40 and 85 C (row ``trip_drift``); ``model`` at every corner (row
       ``residual_noise``) and ``detector_noise`` (stretch).
