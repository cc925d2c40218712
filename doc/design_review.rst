keeprail design review
======================

The plan was reviewed before design work by reviewers who had no part in it, working from the requirements and the plan alone. Each finding below is stated in the project's own terms, with the case that fails, its severity, the fix that was built and the test or run that covers it. A row marked *not yet covered* names the part that will cover it, and that part stands in ``signoff/pending``.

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
     - done falls only after the line's last watched node has risen and fallen again and stop has fallen (``ip/stop_tree.sp``, C-elements ``xseen`` and ``xdone``). Since the line halts after capture, that node is stage 62 (``last``), the last one that the edge always reaches, and the stages past the halt gate are parked from capture on.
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
     - Separate detectors: a restore detector on both bitlines (skewed NAND, trip near 0.7 vdd), after which precharge stays on until the read request answers, and low-trip read inverters (near 0.4 vdd). See the second review, case 3, for the trip.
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
     - The model (``trim_error``) at every corner and -40, 25 and 85 C. It misses 60 mV (see the datasheet) and stands in ``signoff/pending`` with its best figure and the three line attempts of the design notes.
   * - R9
     - Sigma bench decoded through the typical table
     - Samples from slow corners clipped at the table's end and sigma read 0.
     - serious
     - Each sample is decoded through its own corner's row of ``model/transfer.csv`` about 0.6 V, with that corner's slope; a count outside the table fails the run. The table is built from the schematic, whose event generator carries none of the drawn wires, so its count at tt, 0.6 V is 62 against a mean of 78 in the extracted samples, and the decoded rails sit about 90 mV low (509 mV on average in the clean-clone ``.ci/run`` of 4071758). Sigma depends only on the slope of ln N at 0.6 V.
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
     - valid is a level that follows the synchronised done in both directions. done also clocks a toggle flip-flop in the encoder (``rtl/keeprail_encoder.sv``), so a high pulse or a low gap shorter than one clock still leaves an edge for the clock domain, and valid falls on a new edge even when the synchroniser missed the gap.
     - The logic bench (``logic_bench``): 2 to 16 ns high pulses and low gaps of done, asynchronous to the clock, one valid per conversion. The planted majority fault is caught by the same bench.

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
     - The count and add get four clocks (``COUNT_WAIT``) between the therm register and the code register, and the therm register's load enable comes from a flop of its own. ngspice runs of the synthesised encoder's worst setup, control and hold paths at 0.6 V (ss and sf at -40 C, tt), 0.8 V and 1.08 V give the highest clock at each rail, which the datasheet states. At 0.6 V, ss, -40 C the clock must be slowed below 50 MHz.
     - ``python3 flow/lowrail.py`` after ``bash flow/run.sh`` (outside CI); the flow's slack rows at the Liberty corners.
   * - 2
     - Reset after a stalled conversion captures a false code or stalls again
     - start held high through a reset leaves the line full; a level-driven controller then writes and captures all ones.
     - serious
     - The start tree gates go and line_in with rst_n, so a reset empties the line even with start high, and the controller starts a normal conversion on an empty line when rst_n rises. rst_n must stay low for at least 600 ns, one line traversal at ss_cold, 0.6 V.
     - The reset recovery bench (``reset_recovery``, tt, 0.8 V), see C8.
   * - 3
     - The restore trip of 0.85 vdd cannot be reached by a logic gate
     - At 1.2 V a gate's pMOS has 0.18 V of drive at that trip.
     - serious
     - The restore detector trips near 0.7 vdd, and precharge stays on while b, the read request and the precharge driver answer, a declared timing assumption. The first circuit had an eight-gate dwell there, removed when the control was drawn (``doc/design_notes.rst``).
     - The event generator's bench prints the bitline level at read start: 1.009 to 1.011 vdd at 0.6 V and 1.003 to 1.006 vdd at 1.32 V at the five corners, core and control extracted (``signoff sim signoff/eventgen.toml eventgen``, also with ``--at vdd=1.32``).
   * - 4
     - Waiting for the tail before done rises cannot fit 20 ns at 1.2 V
     - At 1.2 V the line takes far longer than the count needs.
     - serious
     - done rises at capture, and falls only after the last watched node of the line (the tail then, stage 62 once the line halts) has risen and fallen again and stop has fallen.
     - convert prints t_conv_1v2_ns at every corner (``conversion_time_1v2``); func covers the following conversion.
   * - 5
     - The idle-current fallback needs a wake signal
     - A header switch off while start and done are low must be on before start rises, and no port says so.
     - moderate
     - No header switch is used; the idle row is measured without one.
     - idle at ff_hot, 1.32 V, 85 C (``idle_current``).

Review of the first circuit
---------------------------

The first whole circuit was read netlist by netlist and measured at block level at tt and at ss, -40 C. Its findings and their fixes are below. Figures name the run that made them: ``signoff sim signoff/eventgen.toml eventgen`` for the event generator's bench, ``signoff sim signoff/keeprail.toml BENCH`` for the whole circuit.

.. list-table::
   :header-rows: 1
   :widths: 5 20 25 8 25 17

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Write data changes on reset release while the word line and enable are on
     - tt, 0.6 V: blb pulled to 0.29 V and qb dipped to 0.55 V when rst_n rose. ss, -40 C: precharge came on only after go.
     - serious
     - The write data is held at 0 until the control's ``ready`` is set, which needs rst_n high, the enable low and both bitlines above the restore trip. The start tree launches go and line_in only after ``ready``. The least time from rst_n rising to start rising is 150 ns; ``ready`` comes at most 123 ns after rst_n (ss_cold, 0.6 V, ``signoff run signoff/eventgen.toml``, core and control extracted). The high side of the cell now stays above 0.98 vdd through the release.
     - The event generator's bench (``eg_function``) prints ``release_dip_vdd``, ``release_ns`` and ``ready_ns`` at every corner. func and convert start their first conversion 150 ns after rst_n rises.
   * - C2
     - The read detector trips near ground
     - The falling bitline was at 0.069 V (0.11 vdd) at tt, 0.6 V when rdd crossed half rail.
     - serious
     - Wider read inverters with a strong pMOS (1.2 um nMOS, 4.8 um pMOS) and a word-line driver that drops the word line one gate after the read inverter in the read phase. The read now ends at 0.37 to 0.43 vdd at 1.32 V and 0.25 vdd at tt, 0.6 V, but only at 0.12 vdd at ss_cold, 0.6 V, core and control extracted. Near 0.6 V every device sits near threshold and the read inverter lags the bitline by several ns, so the target band of 0.4 to 0.5 vdd is missed at low rail. See the design notes.
     - The event generator's bench prints ``trip_min_vdd`` and ``cut_min_vdd`` at every corner. Listed in ``signoff/pending`` as ``read-trip`` for 0.6 V.
   * - C3
     - Outputs and inner wires unloaded
     - No bench loaded therm or rbit, and the inverting latch had its storage node on the pin.
     - serious
     - Each capture latch drives its pin through its own inverter. Every output (therm, done, rbit) drives a kit inv_1 and 10 fF of wire in every whole-circuit bench (``bench/keeprail_dut.inc``). The wires between the event generator's control and core carry estimates stated in ``ip/eventgen.sp``; the core and the control are each drawn and extracted.
     - Every whole-circuit bench.
   * - C4
     - Code read late
     - func and convert sampled therm halfway through done.
     - moderate
     - The code is sampled 40 ns after done rises (two node clocks, the encoder's synchroniser). The node model lowers start 60 ns after done rises, and a done that falls before the sample is an error. convert prints the bubbles at each rail and ``t_settle_ns``, the latest therm edge after done.
     - func and convert; ``tests/test_measure.py``.
   * - C5
     - The table's line is not the product line
     - The sweeps timed a line with a latch on every stage.
     - moderate
     - The sweeps time tapped and untapped stages apart and count along the real tap plan.
     - ``make table``, ``tests/test_sweeps.py``.
   * - C6
     - mean_step met by one code
     - ff_hot read 27.3 mV from 11 codes.
     - moderate
     - The built line (short nMOS with MIM loads) took taps on every stage from 27 to 61 and then at a ratio of 1.025. Its block sweeps gave a worst mean step of 20.0 mV (fs, 85 C), and convert in the clean-clone CI run gave 20 mV at ff_hot and fs_hot. The taps now run on every stage up to 72 (finding D8).
     - convert at every corner (``mean_step``).
   * - C7
     - Comments that contradict measurements
     - "write well under a fifth of the read" (10.3 against 22.4 ns), "trip near 0.4 vdd", "nMOS-limited", "restore a small share", and "the benches print the bitline level at read start".
     - minor
     - Those comments were removed or rewritten to what the benches show. The read share is printed, not claimed. The line stage's comment no longer calls it nMOS-limited.
     - Reading the netlists; the event generator's bench prints the read start level, trip and read share.
   * - C8
     - Reset inside a conversion with start held high
     - Not simulated before. The first run of the new bench, before ``ready`` was added, gave code 16 after the reset against 23 before it, and read back 0: the write was skipped because the cell still held the reset data.
     - serious
     - ``ready`` (see C1) holds the launch until the event generator has left reset.
     - The reset recovery bench (``reset_recovery``, tt).
   * - C9
     - The main job fails as a new user meets it
     - ``make demo`` ran 27 minutes with no output and ended in a make error.
     - moderate
     - ``make`` prints the targets. ``make demo`` prints progress and ends with a table of rail and code, and exits 0 when the circuit converts.
     - Running the README's two commands on a clean clone.

Review of the built circuit
---------------------------

A clean clone of 0d8ed15 ran ``bash .ci/run`` green in 55 minutes with 17 of 19 rows met. The event generator's waveforms were read at tt, 0.6 V, and the charge of one start cycle at 1.2 V was split by block. Its findings are below, with the repairs that followed. Figures name the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 5 20 25 8 25 17

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Line charge spent after capture
     - tt, 1.2 V: capture near stage 46 of 130, while the edge ran the whole line and back. The line drew 1.56 pC a start cycle, about two thirds of it after capture.
     - serious (energy row)
     - A NAND at stage 63 (``line_gate``) that the stop tree parks from capture complete until done falls, never from hold (see B1). The done logic watches stage 62. The line drew 0.78 pC at tt with the other blocks schematic.
     - convert at every corner (``energy_1v2``, each block's charge); func at every corner.
   * - D2
     - Stop tree oversized
     - 29 four-times inverters drew 0.88 pC for 64 clock pins, and each leaf's pair spanned the whole bank.
     - serious (energy row)
     - Eight leaves of eight neighbouring latches, two-times drivers, clk behind an inverter and clkb behind a pass gate. 0.55 pC at tt with the bank schematic, leaf skew at most 0.06 and clk-clkb gap at most 0.23 stage at every corner and rail, no bubble.
     - convert prints the skew, the gap and the bubbles at every rail; ``leaf_skew`` and ``clock_gap`` at fs_hot and ff_hot, 1.32 V; the stop tree's own rows in ``signoff/stop_tree.toml``.
   * - D3
     - CI over its time
     - 55 minutes on a clean clone. func runs twice at tt, 0.8 V, and the model took about 8100 s of CPU.
     - moderate
     - The model simulates its blocks at every other rail and splines their delays between, and sizes the event generator's windows from a fit to the last CI run, so at most one point runs twice (311 to 383 s of ngspice time a point in the clean-clone run of ff0339a, against 592 to 1142 s in that of 56112a6). convert starts from reset without a priming conversion. The transfer table runs before the drawn blocks sign off in the background. func's second run at tt, 0.8 V comes from how signoff schedules ``function_tt`` and ``function_corners``, and was not removed. ``reltol=1e-3`` was tried again and stopped at sf_cold. The clean-clone run of ff0339a took 43 minutes, with every block extracted, that of 593b05d 42.5 minutes, and those of 00deb16 and 22ed24b 47.7 and 46.3 minutes, over the 45 minutes aimed at, with the same benches and one model point 2 rails longer. A 5 ns longest time step in recover stopped with a time step too small during the rail ramp and was not kept.
     - The clean-clone ``bash .ci/run`` recorded in the design notes.
   * - D4
     - Mismatch decode from the schematic table
     - Count 62 at tt, 0.6 V in the table against 78 in the extracted samples, so the decoded rails sat about 90 mV low. Sigma was not affected.
     - moderate
     - ``make table`` extracts the event generator's core and control with ``signoff extract`` and builds the transfer table on them, as the mismatch bench runs them.
     - ``mismatch`` at tt; ``tests/test_sweeps.py``.
   * - D5
     - Corner names that hide their rail
     - ``signoff/eventgen.toml`` named corners ff_hot and fs_hot at 0.6 V, while the specification's ff_hot is at 1.32 V.
     - minor
     - Its corners are now tt_0v6, ss_cold_0v6, ff_hot_0v6, sf_cold_0v6 and fs_hot_0v6, and the crossings name each configuration's own corner.
     - ``signoff run signoff/eventgen.toml``.
   * - D6
     - The model does not read like its equations
     - ``model/keeprail_model.py`` held 1008 lines, two thirds of them building and running decks.
     - moderate
     - The count, decode, trim, error and jitter stay in ``model/keeprail_model.py`` (383 lines). The decks and their runs are in ``model/block_runs.py``.
     - ``tests/test_model.py``; the model bench.
   * - D7
     - Read trip at low rail
     - The read ends at 0.25 vdd at tt and 0.12 vdd at ss_cold, 0.6 V, against the aim of 0.4 to 0.5 vdd.
     - moderate
     - Not tried again, because the energy work left the detector as it was. It stays in ``signoff/pending`` with its three recorded attempts.
     - ``signoff run signoff/eventgen.toml`` prints ``trip_min_vdd``.
   * - D8
     - Mean step margin at fs_hot
     - After the control's drivers were sized to their loads and the bitline MIMs cut to 18 um, convert at fs_hot read codes 40 and 28 at 0.6 and 0.9 V, one higher at 0.9 V than before, so the mean step rose from 23.1 to 25.0 mV against the 24 mV kept as margin (the limit is 30 mV). At fs_hot the 0.6 V code lies among the taps two stages apart, so one code more at 0.9 V costs 2 mV.
     - minor
     - Taps on every stage from 27 to 72 except the halt stage, then every third stage from 74 to 128 (593b05d). The line's and the bank's layouts, benches and planted fault, the transfer table and the typical decode were rebuilt. convert at fs_hot reads 43 and 28, a mean step of 20.0 mV, and 11.5 to 17.7 mV at the other corners (clean-clone run of 593b05d).
     - convert at every corner (``mean_step``); ``tests/test_tap_plan.py`` holds the line's and the bank's benches to the plan.
   * - D9
     - Decode's end step past the typical codes
     - In the clean-clone run of 593b05d, sf_cold at -40 C read code 59 at 0.6 V and trimmed to 60, ten codes past the typical decode's last code (50), which the decode reached by extending its end step of 13 mV a code. The error after trim rose from 106 to 128.7 mV there.
     - minor (the row is out of reach either way)
     - The model's typical point also simulates 0.52 and 0.56 V, so the decode runs through the typical transfer to code 58 (00deb16). sf_cold at -40 C reads 88.6 mV; the worst is 105.5 mV at ss_cold, 85 C (clean-clone run of 00deb16).
     - The model bench at every corner and temperature (``trim_error``); ``tests/test_model.py``.
   * - D10
     - Data-state skew given without its condition
     - With mismatch, one die's two data states can differ by more than 2 % of t_eg (tt, 0.6 V).
     - minor
     - The datasheet marks its figures as without mismatch and tells you to find the trim from the mean of two conversions.
     - Documents only.

Plan review of the release
--------------------------

One reviewer read the plan of the release against the specification and the built netlists, by hand estimate only. B3 and B4 concern the brown-out mode, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 20 25 8 25 17

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Halting the line from the stop tree's hold corrupts low-rail captures
     - At 0.6 V the edge is at stages 73 to 113, past any gate when hold rises, so a gate that parks the next stage early sends a reset wave over open latches: a double bubble and codes 2 to 3 low.
     - serious
     - The gate follows even stage 62 and is closed by ``run``, which falls only once the last leaf's clock is high while stop is high, and rises when done falls. The done logic watches stage 62's output.
     - func at every corner, sf_cold at 0.6 V included (code 58, the edge at stage 110); convert at every corner; ``halt_after_capture`` in ``signoff/stop_tree.toml``; ``line_halt`` in ``signoff/delay_line.toml``.
   * - B2
     - The stop tree's target is out of reach, and shrinking it opens bubbles
     - Wires and 128 clock pins take about 0.49 pC at 1.2 V. Round-robin latches make every leaf pair span the bank, and a one-times leaf at fs opens a 2-stage clk-clkb gap.
     - serious
     - Contiguous groups, two-times drivers, and clkb behind a pass gate so that the gap stays below 0.3 stage.
     - ``leaf_skew`` and ``clock_gap`` in ``signoff/keeprail.toml`` (fs_hot and ff_hot, 1.32 V) and in ``signoff/stop_tree.toml`` (every corner).
   * - B3
     - Brown-out mode fails at the rails it exists for
     - ss, -40 C, 0.6 V at 50 MHz: a stale code, a handshake broken by a fixed period, and a release rule that contradicts itself.
     - serious
     - Not built yet.
     - *not yet covered*: the brown-out mode, listed in ``signoff/pending``.
   * - B4
     - The co-simulated stepped sweep alone exceeds CI
     - About 23 conversions at about 200 s of CPU each.
     - serious
     - Not built yet.
     - *not yet covered*: the brown-out mode, listed in ``signoff/pending``.
   * - B5
     - Drawing the line breaks the model's agreement
     - The model timed a schematic stage with 1 fF of tap wire; 0.2 to 0.3 fF a stage unmodelled moves the circuit's code by more than 2 codes at 0.8 V.
     - serious
     - The model's decks take the leaf cells from the schematics and add the wire that the extraction of the drawn line and bank puts on a tapped node, an untapped node and leaf 0's clock pair.
     - ``agree`` at every corner; ``tests/test_model.py``.
