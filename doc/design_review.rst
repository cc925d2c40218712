keeprail design review
======================

The plan was reviewed before design work by reviewers who had no part in it, working from the requirements and the plan alone. Each finding below is stated in the project's own terms, with the case that fails, its severity, the fix that was built and the test or run that covers it. A row marked *not yet covered* names the later part that will cover it; those parts stand in ``signoff/pending``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 20 25 8 25 17

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Back-to-back conversions start on a stale line
     - done fell a few ns after start at ff_hot, 1.2 V while the falling edge still needed tens of ns to clear the line, so the next start captured old ones.
     - serious
     - done falls only after the tail has risen and fallen again and stop has fallen (``ip/stop_tree.sp``, C-elements ``xseen`` and ``xdone``).
     - func starts the second conversion one node clock after done falls, at every corner (``function_tt``, ``function_corners``).
   * - R2
     - First conversion after reset skips the write or stalls
     - A cell powered up at 1 makes the write detector true before the write.
     - serious
     - rst_n turns the word line and driver on with data 0 and precharge off, so the cell holds 0 and rbit is 0 when reset ends.
     - func ramps the rail from 0 V under rst_n and requires the first code within 1 of the later ones.
   * - R3
     - Restore ends at the read trip
     - One shared detector started the read about 60 mV above its own threshold.
     - serious
     - Separate detectors: a restore detector on both bitlines (skewed NAND, trip near 0.7 vdd) followed by an eight-gate dwell, and low-trip read inverters (near 0.4 vdd). See the second review, case 3, for the trip.
     - ``make sweeps`` prints the bitline level at read start and the read's share of t_eg at every corner (``doc/design_notes.rst``). The read share misses the plan's 70 %; see the notes.
   * - R4
     - Line too short at sf_cold
     - The count at sf_cold, 0.6 V ran off the end of the line.
     - serious
     - The line was sized from the largest count of the five-corner sweeps, with at least 4 taps above it.
     - func at every corner requires at least 4 free taps at the top.
   * - R5
     - First tap at the smallest count
     - The code read 0 or 1 at ff_hot, 1.32 V.
     - serious
     - Taps start at stage 6, at least 4 taps below the smallest count (10 taps set at tt, 1.32 V).
     - func at ff_hot, 1.32 V requires at least 4 free taps at the bottom.
   * - R6
     - Mean step missed at the hot corners
     - Geometric grading started inside the hot corners' span.
     - serious
     - Taps on every stage from 6 to 30, then geometric with ratio 1.05.
     - convert prints mean_step_mv at every corner (``mean_step``).
   * - R7
     - Energy over 6 pJ
     - A 1 um\ :sup:`2` stack needed about 2 pF of bitline.
     - serious
     - Stack devices 2 um by 0.13 um, C_BL of one 20 um by 20 um MIM each side.
     - convert prints energy_1v2_pj and each block's charge at tt (``energy_1v2``).
   * - R8
     - One-point trim cannot remove temperature and skew
     - A common threshold drift reads as about 50 mV of rail at the temperature extremes after a 25 C trim.
     - serious
     - The sweeps run at -40, 25 and 85 C at every corner; the line's channel length is the knob.
     - ``make sweeps`` estimates the error after trim over temperature at tt. The model's ``trim_error`` row is *not yet covered* (model pending).
   * - R9
     - Sigma bench decoded through the typical table
     - Samples from slow corners clipped at the table's end and sigma read 0.
     - serious
     - Each sample is decoded through its own corner's row of ``model/transfer.csv`` about 0.6 V, with that corner's slope; a count outside the table fails the run.
     - ``tests/test_measure.py``: a known slope, a swapped sign and counts above and below the table.
   * - R10
     - CI time several times the plan
     - About 2200 PSP devices and many conversions.
     - serious
     - The line was cut to 180 stages and 61 ten-transistor latches (about 1300 devices), convert runs one conversion a rail after a priming one, and every bench ends as soon as its last conversion is done.
     - The time of one conversion and CI's total are in ``doc/design_notes.rst``.
   * - R11
     - A short done pulse escapes the encoder
     - done was low for about 6 ns back to back at 1.2 V.
     - serious
     - valid must follow the synchronised done in both directions.
     - *Not yet covered*: the encoder's logic bench (encoder pending).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 20 25 8 25 17

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The encoder has no usable clock below 1.08 V
     - At ss_cold, 0.6 V a 20 ns period holds only a handful of gate delays of the encoder's count and add.
     - serious
     - Not built yet. The encoder's entry in ``signoff/pending`` carries the rule: code is registered only after wait cycles, or with a maximum clock that ngspice runs of its critical paths at 0.6 V and the cold corners justify.
     - *Not yet covered* (encoder pending).
   * - 2
     - Reset after a stalled conversion captures a false code or stalls again
     - start held high through a reset leaves the line full; a level-driven controller then writes and captures all ones.
     - serious
     - The start tree gates go and line_in with rst_n, so a reset empties the line even with start high, and the controller starts a normal conversion on an empty line when rst_n rises. rst_n must stay low for at least 600 ns, one line traversal at ss_cold, 0.6 V.
     - *Not yet covered*: a mid-conversion reset in func has not been simulated.
   * - 3
     - The restore trip of 0.85 vdd cannot be reached by a logic gate
     - At 1.2 V a gate's pMOS has 0.18 V of drive at that trip.
     - serious
     - The restore detector trips near 0.7 vdd and precharge stays on for an eight-gate dwell, a declared timing assumption.
     - ``make sweeps`` prints the bitline level at read start at every corner, 0.6 and 1.32 V (``doc/design_notes.rst``).
   * - 4
     - Waiting for the tail before done rises cannot fit 20 ns at 1.2 V
     - At 1.2 V the line takes far longer than the count needs.
     - serious
     - done rises at capture, and falls only after the tail has risen and fallen again and stop has fallen.
     - convert prints t_conv_1v2_ns at every corner (``conversion_time_1v2``); func covers the following conversion.
   * - 5
     - The idle-current fallback needs a wake signal
     - A header switch off while start and done are low must be on before start rises, and no port says so.
     - moderate
     - No header switch is used; the idle row is measured without one.
     - idle at ff_hot, 1.32 V, 85 C (``idle_current``).
