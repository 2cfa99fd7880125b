Design review
=============

The plan was reviewed twice before and during the first circuit. Each finding below is a
failing case worked through the plan, with its severity, the fix and the run that covers it.
The first review (R1 to R9) came before any design work. The second (S1 to S5) was done by
reading the plan and the specification, with no simulation, and its cases were then checked
against the circuits and logic as built.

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
       offsets of both signs.
   * - R2
     - Large gate-bias resistors put kT/C of the gate on each detector input, multiplied
       by gm·RL, and the residual grows to 1.6 to 3.4 mV.
     - high
     - Gate resistors of 2 kOhm from one node decoupled by 3 pF.
     - ``detector_noise`` prints the differential output noise. It reads 202 uV at tt,
       over the 180 uV budget, because the detector gain was raised by 1.5 times to place
       the trip; referred to the input the noise fell.
   * - R3
     - The bias loop's margin falls from 70 to about 54 degrees at ff_cold, and the cure
       slows start-up at ss_cold.
     - medium
     - Phase margin designed at ff_cold, settle wait of 24 cycles.
     - ``bias_loop`` at every corner (row ``bias_stability``); ``calibration`` prints the
       settle time and the start of the search, but its run stops with "timestep too
       small" before DONE at every corner (pending); ``bias_start`` prints the bias settle
       time (5.2 us at ss_cold).
   * - R4
     - With EN high during the supply ramp the flops come up at random and DONE with a
       stray code raises ALARM.
     - medium
     - BIAS_OK holds the logic in reset, unused states return to reset.
     - ``powerdown`` ramps the supply with EN tied high and counts DONE, ALARM or a code
       other than 64 before BIAS_OK (row ``ramp_with_enable``: no fault at tt and ff_cold,
       the slow corners stop with "timestep too small" and are pending).
   * - R5
     - The RF benches were priced at 8 and 15 minutes, and any logic in them or 150 ns
       carrier windows pass the run limit.
     - medium
     - ``channel`` and ``trip`` hold no logic cells and use 75 ns windows.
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
     - ``atten_sp`` prints the isolation; the trim error from it waits for the model.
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
     - The calibration bench gives its cycle count only when the logic's final code lies
       within one step of the code that cancels the offset measured in the same run (the
       detector outputs at code 64 and a replica comparator's offset found by bisection),
       and ALARM stays low with no RF. A wrong keep rule runs to code 0 or 127 and leaves
       the row unmeasured. The runs are nominal, so the offset is a fraction of a step;
       a run with a mismatch seed of several steps was not added, to hold the CI time.
     - ``calibration`` at every corner, whose run stops with "timestep too small" before
       DONE, so the check is written but not yet shown (pending).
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
     - ``offset`` (``drift_mv`` beside ``offset_mv``, 30 samples at each end of the ranges).
   * - S5
     - LVL changing near the capturing edge can select 0000 for one cycle and raise a
       false alarm.
     - medium
     - The logic accepts a new LVL only after two equal consecutive samples, one cycle of
       extra latency, stated in the datasheet.
     - The logic bench, not built yet (listed in ``signoff/pending``).
