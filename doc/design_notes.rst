keeprail design notes
=====================

These notes record how the circuit was sized, from which runs, and every design failure met on the way with its cause and fix. Figures name the command that made them, and say whether the event generator core was schematic or extracted. All use the kit's PSP models in ngspice 45.

How the count carries the rail
------------------------------

The count is N(V) = (t_eg + t_stop) / t_stage. The first block sweeps (a 0.6 pF bitline discharged through a 2 um access and pull-down stack, against chains of candidate line stages, at five corners and three temperatures) showed that the stack and a short-channel inverter slow down at almost the same rate as the rail falls. With a line stage of L = 0.13 um, d ln N/dV stayed between -0.5 and 0.3 per volt, far too flat to use. The sensitivity comes from the line's long channel, whose threshold lies below the stack's. It grew with L:

.. list-table:: d ln N/dV over 0.6 to 0.9 V, read stack alone against candidate line stages, 25 C (a one-off exploration script, not kept in the project; the sweeps below supersede it)
   :header-rows: 1

   * - nMOS of the line stage
     - tt
     - ss
     - ff
     - sf
     - fs
   * - 0.3 / 0.13 um
     - 0.14
     - -0.22
     - 0.21
     - 0.25
     - -0.29
   * - 0.3 / 0.5 um
     - 2.24
     - 2.61
     - 1.86
     - 2.99
     - 1.37
   * - 0.3 / 1.0 um
     - 2.76
     - 3.30
     - 2.24
     - 3.49
     - 1.96
   * - 0.5 / 2.0 um
     - 3.12
     - 3.81
     - 2.45
     - 3.88
     - 2.30

fs is the least sensitive corner at every length, as the plan expected. Since every short-channel part of the event generator (write, restore, handshakes) tracks the stack, the whole of t_eg carries the slope, not only the read.

Chosen sizes
------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Reason
   * - Line stage
     - nMOS 0.3 / 2.0 um, pMOS 0.6 / 0.13 um
     - The longest channel tried, for the steepest slope at fs; the wide short pMOS keeps the stage nMOS-limited. Its delay also keeps the line short (about 1.4 ns at tt, 0.6 V).
   * - Stages S
     - 180
     - Largest count in the transfer table near 0.6 V is 115 at ss_cold (``make table``), and the stages must also hold 4 taps plus mismatch above it.
   * - Taps K
     - 61: every stage from 6 to 30, then ratio 1.05 up to stage 177
     - The smallest code seen is 10 taps set (tt, 1.32 V), so 5 unit taps lie below it; a ratio of 1.05 with the line's slope gives a code step well under 30 mV.
   * - Stack
     - access and pull-down 2.0 / 0.13 um
     - Threshold sigma about 7.6 mV each.
   * - C_BL
     - one cap_cmim 20 x 20 um on each bitline
     - Sets t_eg at about 70 ns at tt, 0.6 V, so the count at 0.9 V on the hot corners stays above 15.
   * - Precharge, write driver
     - 16 um each
     - Eight times the stack, to shorten write and restore against the read. The read still takes only a third of t_eg (see the sweeps).
   * - Restore detector
     - skewed NAND, trip near 0.7 vdd, then eight gates of dwell
     - No gate trips at 0.85 vdd at 1.2 V. The dwell keeps precharge on while the bitlines reach 0.9 vdd.

Block sweeps
------------

``make sweeps`` runs the event generator (two conversions, the second measured) and a 16-stage loaded line at five process corners, -40, 25 and 85 C and eight rails. The count below is t_eg over one stage's delay, without the stop tree's share.

Count N = t_eg / t_stage
~~~~~~~~~~~~~~~~~~~~~~~~

Made by ``make sweeps`` on the first circuit (180 stages, 61 taps).

======  =====  ======  ======  ======  ======  ======  ======  ======  ======
corner  T (C)  0.60 V  0.70 V  0.80 V  0.90 V  1.00 V  1.10 V  1.20 V  1.32 V
======  =====  ======  ======  ======  ======  ======  ======  ======  ======
tt        -40    75.1    46.6    33.8    26.9    22.7    19.9    18.1    16.5
tt         25    50.6    33.7    25.6    21.0    18.2    16.4    15.2    14.2
tt         85    35.9    25.5    20.1    17.1    15.2    14.0    13.2    12.5
ss        -40   114.6    62.6    41.9    31.8    26.1    22.4    19.9    17.9
ss         25    77.7    45.4    32.0    25.1    21.1    18.5    16.8    15.5
ss         85    53.3    33.9    25.1    20.3    17.5    15.7    14.6    13.7
ff        -40    50.0    34.7    26.9    22.3    19.4    17.5    16.1    15.0
ff         25    34.9    25.5    20.6    17.6    15.8    14.5    13.6    12.9
ff         85    25.7    19.9    16.7    14.7    13.4    12.6    12.0    11.6
sf        -40    94.5    51.1    35.3    27.6    23.0    20.1    18.2    16.6
sf         25    59.5    36.4    26.7    21.6    18.6    16.7    15.5    14.4
sf         85    40.5    27.3    21.1    17.7    15.7    14.4    13.5    12.9
fs        -40    63.4    43.1    32.3    26.1    22.1    19.5    17.7    16.2
fs         25    45.7    31.8    24.5    20.3    17.7    16.0    14.8    13.9
fs         85    32.9    24.1    19.3    16.5    14.8    13.6    12.9    12.3
======  =====  ======  ======  ======  ======  ======  ======  ======  ======

Largest count 114.6 at ss, -40 C, 0.60 V; smallest 11.6 at ff, 85 C, 1.32 V.


d ln N / dV, 0.60 to 0.90 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Made by ``make sweeps`` on the first circuit (180 stages, 61 taps).

======  ======  ======  ======
corner   -40 C    25 C    85 C
======  ======  ======  ======
tt      -3.398  -2.920  -2.455
ss      -4.250  -3.743  -3.198
ff      -2.677  -2.271  -1.853
sf      -4.066  -3.353  -2.738
fs      -2.956  -2.689  -2.286
======  ======  ======  ======

Least-squares slope of ln N over 0.60, 0.70, 0.80, 0.90 V, in 1/V.


Bitlines at read start and read share
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Made by ``make sweeps`` on the first circuit (180 stages, 61 taps).

======  =====  =========  ========  ==========  =========  ========  ==========
corner  T (C)  high 0.60  low 0.60  share 0.60  high 1.32  low 1.32  share 1.32
======  =====  =========  ========  ==========  =========  ========  ==========
tt        -40      1.015     1.014       0.390      1.017     1.016       0.318
tt         25      1.015     1.014       0.370      1.016     1.015       0.321
tt         85      1.014     1.014       0.358      1.016     1.015       0.329
ss        -40      1.013     1.013       0.385      1.015     1.014       0.327
ss         25      1.013     1.013       0.379      1.015     1.014       0.327
ss         85      1.013     1.012       0.371      1.014     1.014       0.333
ff        -40      1.017     1.017       0.368      1.018     1.018       0.316
ff         25      1.017     1.016       0.349      1.018     1.017       0.322
ff         85      1.017     1.016       0.341      1.018     1.016       0.333
sf        -40      1.015     1.015       0.424      1.017     1.016       0.322
sf         25      1.015     1.014       0.398      1.017     1.016       0.325
sf         85      1.015     1.014       0.378      1.016     1.015       0.332
fs        -40      1.014     1.014       0.326      1.016     1.016       0.316
fs         25      1.014     1.014       0.323      1.016     1.015       0.319
fs         85      1.014     1.014       0.326      1.016     1.014       0.327
======  =====  =========  ========  ==========  =========  ========  ==========

High and low: upper and lower bitline at read start (second word line rise of
the second conversion) over the rail at that moment. Share: (t_stop - t_read_start) / t_eg.


Error after a one-point trim at 25 C, tt
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Made by ``make sweeps`` on the first circuit (180 stages, 61 taps).

=====  ======  ======  ======  ======  ======  =====
T (C)  0.60 V  0.70 V  0.80 V  0.90 V  1.00 V  worst
=====  ======  ======  ======  ======  ======  =====
-40    -96.9*   -79.6  -100.9  -118.1  -139.3  139.3
85      +84.9  +102.6  +128.4  +159.1  +194.2  194.2
=====  ======  ======  ======  ======  ======  =====

V_decoded - V in mV: N(T, V) at tt decoded through the 25 C curve ln N(V),
linear in ln N between its rails.
Worst ``|V_decoded - V|`` over 0.60 to 1.00 V: 194.2 mV at 85 C, 1.00 V.

\* N lies outside the 25 C curve; the rail is extrapolated from its end segment.


What the sweeps show
~~~~~~~~~~~~~~~~~~~~

The largest count, 115 at ss and -40 C, leaves 65 stages of the 180 free at 0.6 V. The smallest, 11.6 at ff and 85 C, lies above the first tap at stage 6.

The least slope is 1.85 per volt at ff and 85 C, then 2.29 at fs and 85 C. At ff_hot the counts at 0.6 and 0.9 V (25.7 and 14.7) both fall in the unit-tap region, which gives about 11 codes over 300 mV, close to the 30 mV limit. A longer line stage or a larger C_BL would move the hot corners into the geometric taps.

Both bitlines start the read at 1.01 to 1.02 times the rail at every corner, well above 0.9 vdd, so the dwell is long enough. They sit slightly above the rail because the precharge gate's rising edge couples into them. The read takes only 32 to 42 % of t_eg, short of the plan's 70 %. The write, restore, dwell and handshakes are all short-channel paths that slow with the rail much as the stack does (see the first table of these notes), so they carry the same slope, but they also bring in the pMOS of the precharge, which moves the count at the skewed corners. Raising the read's share means a stronger precharge and write driver against the stack, at the cost of energy; this is left for the next revision.

Temperature is the largest error. A one-point trim at 25 C leaves up to 194 mV of error at 85 C and 139 mV at -40 C at tt over 0.6 to 1.0 V, far beyond the 60 mV of the specification. The count's temperature drift does not cancel between the 2 um line channel and the 0.13 um stack. The line's channel length must be chosen so that the two drifts match, which the model will have to show; until then the ``trim_error`` row is pending.

Simulation time and CI
----------------------

One whole-circuit run is one ngspice process on one core, with about 1300 PSP devices, ``method=gear`` and ``reltol=1e-4``. The wall times below are from the ``.ci/run`` on a clean clone of this revision (8 cores, eight runs at a time):

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
   * - func at tt, 0.8 V (power-up, 600 ns of reset, three conversions)
     - 15 min, about 5 min a conversion
   * - func at ss_cold, 0.6 V
     - over 60 min, cut by the bench's time limit
   * - convert at tt (priming conversion and four rails)
     - 22 min
   * - convert at ss_cold
     - over 60 min, cut by the bench's time limit
   * - idle at ff_hot
     - 4 min
   * - one mismatch sample at tt, 0.6 V
     - about 1 min
   * - ``make table`` (80 short runs, 8 jobs)
     - about 5 min

The ss_cold runs of func and convert did not finish within an hour on one core, so ``function_corners`` and the convert rows have no figure at ss_cold and stand in ``signoff/pending``. The block sweeps and the transfer table do run at ss and -40 C (t_eg is 306 ns at 0.6 V, one traversal of the line about 480 ns), so a conversion at 0.6 V is expected near 310 ns there, but no whole-circuit run shows it yet. The clean-clone run with a 60-minute limit took 82 minutes in all. The benches' time limit is now 40 minutes, well above the 25 minutes of the slowest other corner, which keeps CI near 80 minutes: about 5 minutes for the table, 60 for the main run with ss_cold cut, and 17 for the planted fault's rerun of func at three rails. That is more than twice the 30-minute aim; func and convert at ss_cold cost most of it. ``reltol=1e-3`` would halve every run, but it stops with a time step too small at ff_hot (see below). Making ss_cold finish is the first job of the next revision.

Second circuit
--------------

The second circuit changes the event generator, the line and the outputs after the review of the first one. The event generator is split into a drawn analog core (``ip/eg_core.sp``, drawn by ``layout/eventgen.py``) and its control (``ip/eg_control.sp``), wrapped by ``ip/eventgen.sp``. Every whole-circuit bench simulates the core's extracted netlist.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Reason
   * - Line stage
     - nMOS 0.15 / 0.25 um, pMOS 0.6 / 0.13 um, cap_cmim 2 x 2 um on the output
     - Least error after trim of the three attempts below.
   * - Stages S, taps K
     - 130 stages, 64 taps: every stage from 27 to 72 except the halt stage 62, then every third stage from 74 to 128
     - The largest count at 0.6 V is at sf_cold. The whole circuit with the extracted event generator read code 59 there, about stage 113. ``make table`` gave 101.7 stages with the first control's schematic and gives 87.2 with the present one, whose schematic carries none of the drawn wires. The smallest count, at ff_hot and 1.32 V, lies above the first tap with at least 4 taps set. The taps are unit up to stage 72 because the fast corners read 0.6 V near stage 71 (see "Finer taps below stage 73").
   * - Read detector
     - nMOS 1.2 um, pMOS 4.8 um, word line dropped by ``kr_wldrv``
     - See "Read detector lags the bitline at low rail" below.
   * - Precharge in hold
     - on as soon as stop rises
     - Keeps the read inverters out of their crowbar region while go is held high, since the read cut parks the bitline near their trip.
   * - ready
     - set after reset once the enable is low and both bitlines are restored
     - The start tree launches go and line_in only after it.
   * - Control
     - C-elements with doubled set stacks and a tripled output, gates from go to stop at twice the base drive, no dwell after the restore trip
     - Gives back, drawn and extracted, the t_eg of the first control's schematic. See "Drawn control slows the event generator by a third" below.

Attempts at the line
~~~~~~~~~~~~~~~~~~~~

Three lines were swept against the same event generator (C_BL 20 x 20 um) at the five process corners, -40, 25 and 85 C, and 0.6 to 1.32 V by ``python3 model/line_study.py --jobs 4`` (420 ngspice runs, schematic). Each process corner is trimmed by an offset in ln N at 0.8 V and 25 C, and every point is decoded through the tt, 25 C curve. The error is the worst decoded rail error over 0.6 to 1.0 V. The ratio is the largest tap ratio that keeps the worst mean step from 0.6 to 0.9 V within 24 mV. The energy is metered from ngspice over an edge out and back through every stage, with 3.5 pJ added for the event generator and the trees. The time is the longer of t_eg and the edge's arrival at the line's end.

.. list-table::
   :header-rows: 1

   * - Line
     - Stage
     - Error after trim, all corners / tt
     - Least d ln N/dV
     - Ratio, taps
     - Stages
     - Energy at 1.2 V
     - Time at 0.6 / 1.2 V
   * - a (first circuit)
     - nMOS 0.3 / 2.0 um, pMOS 0.6 / 0.13 um
     - 350 / 199 mV
     - 1.75 per V
     - none reaches 24 mV (27.3 mV at ff, 85 C with every stage tapped), 117 taps
     - 125
     - 6.97 pJ
     - 332 / 60.8 ns
   * - b
     - nMOS 0.3 / 0.13 um, pMOS 0.3 / 4.0 um
     - 207 / 191 mV
     - 1.26 per V
     - none, 17 taps
     - 20
     - 4.28 pJ
     - 440 / 75.5 ns
   * - c (built)
     - nMOS 0.15 / 0.25 um, pMOS 0.6 / 0.13 um, MIM 2 x 2 um
     - 135 / 96 mV
     - 1.05 per V
     - 1.025, 58 taps, worst step 20.0 mV
     - 112
     - 5.74 pJ
     - 411 / 23.1 ns
   
Line b cannot work with this event generator: a self-loaded 4 um pMOS stage takes about 6.7 ns at tt, 0.8 V, so the count is about 3. Line c is built, with the line lengthened to 130 stages for the extracted core. Its time at 1.2 V in this table includes the line's traversal, which done does not wait for before rising. The conversion time row is start to done. The error after trim stays above the 60 mV of the specification, so ``trim_error`` stays unmet with 135 mV as its best figure. The two-line decode was not built, because none of the single lines came near 60 mV and it needs a fresh review of the plan.

CPU time with KLU
~~~~~~~~~~~~~~~~~

``klu`` in the spice options removed the ss_cold stall: func at ss_cold, 0.6 V now finishes. The times below are from ``signoff sim`` runs of this revision's event generator with the first circuit's line (one thread a run, on a machine shared with other runs, so wall times are long).

.. list-table::
   :header-rows: 1

   * - Run
     - CPU time
   * - func at ss_cold, 0.6 V (codes 56, 56, 56, 372 ns, 0 errors)
     - 730 s
   * - func at tt, 0.6, 0.8 and 1.32 V, three runs
     - 2273 s in all
   * - convert at tt
     - 1334 s
   * - convert at ss_cold (376 ns at 0.6 V, 8.6 ns at 1.2 V)
     - 1378 s
   * - idle at ff_hot
     - 289 s
   * - event generator bench, one corner
     - about 20 s

The benches added with the encoder and the model took, one core each on a machine shared with other runs: the model 10 to 11.5 minutes a corner and temperature (440 to 520 s of it in the event generator's deck), agree 2 to 3 minutes a corner, idle at ff_hot 1238 s of CPU with the encoder's 9500 devices against 167 s without them, the encoder's flow 7 minutes of CPU on 2 threads, and the logic bench under a second.

The clean-clone run with these benches took 66 minutes. Its sign-off of keeprail kept all 8 cores busy for 50 of its 55 minutes, so only less CPU shortens it. Two changes followed:

- The model deals its event generator's points over six ngspice runs and its line points over two, and runs them beside the noise deck, each in a folder of its own. At tt and 25 C it finished in 79 s instead of about 11 minutes, with 563 s of CPU in all and the same figures (``signoff sim signoff/keeprail.toml model --corner tt --at temp=25``). This shortens a corner's run, not the CPU that CI needs.
- The idle bench runs the encoder in a deck of its own, 420 ns long, instead of through the whole 2.2 us analog run. At ff_hot the analog deck took 176 s of CPU and the encoder deck 115 s, and the figures were 1.138 uA and 8.845 uA as before (``signoff sim signoff/keeprail.toml idle --corner ff_hot``). The encoder deck run to 2.2 us read 8.816 uA over its last 200 ns.

The transfer table is also built while ``signoff/eventgen.toml`` runs. The clean-clone run of f24e693, with the control drawn in ``signoff/eventgen.toml`` and the model's fault rerun added, took 61.5 minutes: about 5 minutes to build, the event generator's sign-off beside the table, 3292 s for the rows of ``signoff/keeprail.toml`` with all 8 cores busy for 50 of its 55 minutes, 118 s for its two faults and the tests. The rows' CPU is spent in transistor-level runs: func at eight rails and corners (about 600 s each), convert at five corners, the model at fifteen corners and temperatures (about 600 s each), 30 mismatch samples and agree at five corners. The model's parallel runs finish a corner sooner, but they share the cores with the convert runs, which then end later, and recover, the last bench that signoff starts, runs alone at the end.

A run of ``signoff run signoff/keeprail.toml`` on 4c6fb22, with the running ngspice processes sampled every 15 s, showed where the time went. signoff starts the benches in the order of the rows: func, convert, idle, mismatch, the model, agree, the encoder's benches and recover. Each of the model's 15 jobs ran up to nine ngspice processes, so the load reached 30 to 40 on the 8 cores. The five convert runs, started after func at 9 minutes, each needed about 14 minutes of CPU but took 25 to 36 minutes, and recover then ran alone at the end. The rows took about 18,300 s of CPU in all (the model 8100 s, func 4100 s, convert 4100 s, mismatch 850 s, agree 540 s, recover 300 s, idle 230 s), which is 38 minutes on 8 cores. func runs twice at tt, 0.8 V, because signoff keeps the run for ``function_tt``'s rails apart from the run for ``function_corners`` at tt's own rail.

Two changes followed. The model lets only as many of its ngspice runs through at once as the one-minute load average leaves cores idle, so its parts run one after another under ``signoff run`` and eight at a time on an idle machine, with the same decks either way. ``.ci/run`` signs off the event generator in the background beside the transfer table and keeprail, since its DRC, LVS and extraction run one tool at a time. The clean-clone run of 4071758 then took 45.2 minutes: 2411 s for the rows of ``signoff/keeprail.toml``, whose convert runs ended 12 to 16 minutes after they started, and 144 s for its two faults.

The clean-clone ``.ci/run`` of the 125-stage build took about 40 minutes on 8 cores: 141 s for the transfer table, about 2 minutes for ``signoff/eventgen.toml`` with its two planted faults (88 s), 2100 s for the whole-circuit rows of ``signoff/keeprail.toml``, and the tests. No planted fault reruns a whole-circuit bench any more.

``reltol=1e-3`` was not tried against the 1e-4 figures in this revision.

Energy at 1.2 V
~~~~~~~~~~~~~~~

The first three attempts are kept in the first table. They left the energy at 7.01 pJ once the control was drawn and sized for its wires, against the 6 pJ of the specification.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Run
     - Result
   * - Read cut near half rail, bitlines restored in hold
     - ``signoff sim signoff/eventgen.toml eventgen`` at 1.2 V
     - Event generator 2.49 pC a cycle. The whole circuit with the long-nMOS line stayed at 7.83 pJ.
   * - Short-nMOS line with MIM loads (line c)
     - ``python3 model/line_study.py`` and convert at tt
     - Line 2.35 pC with the long-nMOS line, 1.56 pC with line c. 6.61 pJ in all with 130 stages.
   * - Precharge and write driver halved to 8 um
     - ``signoff sim signoff/eventgen.toml eventgen --corner tt --at vdd=1.2 --schematic`` on a copy
     - Event generator 2.50 to 2.34 pC a cycle and t_eg 5.80 to 5.95 ns, so about 6.42 pJ in all. Not built, because it misses 6 pJ too and would need the core redrawn and the write margin at sf_cold checked again.

Two parts of the charge did no work. At 1.2 V the edge is captured near stage 46, but it ran on through all 130 stages and back, so about two thirds of the line's 1.56 pC came after capture. The stop tree's 29 four-times inverters drove 64 latch clock pins, and because the latches were dealt round the twelve leaves, each leaf's clock pair ran the whole length of the bank. The next two attempts cut these two parts and leave the bitlines alone. Each row below is ``signoff sim signoff/keeprail.toml convert`` with the event generator's core and control extracted and the other blocks schematic. The charges are those of one start cycle at 1.2 V, tt.

.. list-table::
   :header-rows: 1

   * - Build
     - Event generator
     - Line
     - Stop tree
     - Capture bank
     - Start tree
     - Energy
     - Leaf skew and clk-clkb gap, 1.32 V
   * - 0d8ed15, before
     - 2.83 pC
     - 1.56 pC
     - 0.88 pC
     - 0.50 pC
     - 0.10 pC
     - 7.01 pJ
     - 0.02 and 0.35 stage at tt, 0.03 and 0.38 at fs_hot
   * - Attempt 4: halt gate, eight leaves in groups, inverter ahead of clk
     - 2.83 pC
     - 0.78 pC
     - 0.53 pC
     - 0.49 pC
     - 0.10 pC
     - 5.65 pJ
     - 0.05 and 0.28 at tt, 0.05 and 0.31 at fs_hot
   * - Attempt 5: pass gate ahead of clkb, start tree dummies (built)
     - 2.83 pC
     - 0.78 pC
     - 0.55 pC
     - 0.49 pC
     - 0.12 pC
     - 5.70 pJ
     - 0.05 and 0.05 at tt, 0.05 and 0.05 at fs_hot

Attempt 4 gates the line after stage 62 with a NAND (``line_gate``, stage 63) whose second input is ``run``. The stop tree drops run once the last leaf's clock is high while stop is high, and holds it low until done falls. At 1.2 V the edge then stops at stage 62. At 0.6 V it is already past the gate when the bank closes, so run only parks the stages behind it after every latch is shut. The done logic watches stage 62's output (``last``) instead of the line's end, because that node is the last one that the edge always reaches. The stages past the gate are parked from capture on, so they empty ahead of any later edge. The gate's input device and pull-up match the line stage, so stage 62 sees the same load as any other stage.

The latches now go to eight leaves in contiguous groups of eight, four branches of two leaves each, with two-times inverters sized for about 8 latch pins and 25 um of wire. The first leaf drove clk through an inverter behind clkb's driver. That left clk up to 0.47 stage behind clkb at 0.6 V and 0.31 stage at fs_hot, 1.32 V, over the 0.3 stage that the project holds (``leaf_skew`` and ``clock_gap`` in ``signoff/keeprail.toml``). In attempt 5 each clock passes two elements from the branch, an inverter ahead of clk's driver and an always-on pass gate ahead of clkb's, so the gap is 0.02 to 0.23 stage at every corner and rail, and the skew between leaves at most 0.06 stage. No conversion at any corner and rail showed a bubble, before or after.

The start tree's dummy load on line_in was also too small. go drives the control's C-element, NAND2 and NAND3 inputs, about 8.9 um of gate since the control was sized for its wires, and line_in only one line stage and a dummy inverter. Two four-times dummy inverters on line_in bring the launch skew to 1 ps at ff_hot (``signoff sim signoff/start_tree.toml launch``). They cost 0.02 pC.

Attempt 5 gives 5.70 pJ at tt and 5.66 to 5.80 pJ at the other corners, with codes 47, 35, 29 and 19 at tt (49, 35, 29 and 19 before, since the stop tree is now faster). func at sf_cold read code 58 at 0.6 V, with the edge at stage 110, past the gate, and 0 errors at 0.6, 0.8 and 1.32 V (``signoff sim signoff/keeprail.toml func --corner sf_cold``). The bitline capacitance was not changed.

With every leaf drawn and extracted (``signoff sim signoff/keeprail.toml convert`` on a5d3804), the energy at tt rose to 6.14 pJ, and to 6.09 to 6.22 pJ at the other corners. The charge split as 2.89 pC for the event generator, 0.80 pC for the line, 0.72 pC for the stop tree, 0.59 pC for the bank and 0.12 pC for the start tree. The stop tree's own wire (its H-tree carries 100.8 um from the root to each branch) and the bank's clock wire took most of the rise, and the estimated wires of stop and done in the top level add about 0.04 pC. Attempt 6 then halved the precharge and both write devices of the core to 8 um each, as the third attempt had tried on a copy. The event generator alone still converts with 0 errors at every corner at 0.6 V, with both bitlines at 1.004 to 1.006 vdd at read start and t_eg 83.2 ns at tt and 355 ns at ss_cold, 4 % longer (``signoff run signoff/eventgen.toml``, with its three faults caught). func at sf_cold read code 56 with 0 errors. The energy at tt fell to 6.05 pJ, with 6.01 to 6.17 pJ at the other corners: the event generator gave up 0.11 pC, but codes one higher at 1.2 V cost the bank 0.03 pC. ``energy_1v2`` stays in ``signoff/pending`` with 6.05 pJ as its best drawn figure.

Two more levers were tried or weighed and not built. One-times inverters driving each leaf's clk and clkb would save about 0.06 pC, but the extracted stop tree's bench then read a clock gap of 0.80 stage at sf_cold against its 0.3 stage. A binary H-tree for stop_n (the same 101.6 um to every branch through two junctions instead of detours) would save about 0.03 pC. A smaller bitline capacitance is the lever that remains, and it needs finer taps first, because the mean step at fs_hot is already 23.1 mV against the 24 mV kept as margin.

Attempt 7 looked inside the event generator. Its supply was split by group in a copy of the schematic (tt, 1.2 V, one start cycle of ``bench/eventgen.sp``): 1.34 pC went through the precharge into the bitlines, 0.94 pC into the control's 46 gates and 0.19 pC into the rest of the core. The write pulls one bitline to ground and the read takes it down again, so the precharge restores about 1.75 times C_BL times the rail each cycle. In the control, the precharge driver chain (two-, four- and sixteen-times inverters) took 0.20 pC, because the last inverter's own drains weighed as much as the two 8 um gates it drives. The chain became two-, two- and four-times, the data driver two-times and the precharge NOR3 one-times. In the schematic that saved 0.106 pC and made t_eg 1.6 % longer, and the event generator still converted at ss, sf and fs at 0.6 V. Drawn, the control came out 5 to 7 % slower over the transfer table's rails, so the codes at 1.2 V rose from 21 to 23 and the bank spent the saving again (6.047 pJ at tt, ``signoff sim signoff/keeprail.toml convert --corner tt``). The bitline MIMs then went from 20 to 18 um a side. In the schematic 19 um gave 2.6 to 3.2 % less t_eg and 0.117 pC less charge, since the write, restore and handshakes hold most of t_eg. At 18 um the transfer table (``make table``) reads t_eg within 1 % of its last build from 0.65 V up at every corner, 1.6 % longer at ss_cold, 0.6 V and up to 4.4 % longer at ss_cold below 0.6 V, and no code of the table moves by more than one.

.. list-table::
   :header-rows: 1

   * - Build, extracted, tt, 1.2 V
     - Event generator
     - Line
     - Stop tree
     - Capture bank
     - Start tree
     - Energy
   * - 56112a6 (attempt 6, CI)
     - 2.79 pC
     - 0.80 pC
     - 0.72 pC
     - 0.62 pC
     - 0.12 pC
     - 6.05 pJ
   * - Control drivers sized to their loads
     - 2.73 pC
     - 0.80 pC
     - 0.72 pC
     - 0.68 pC
     - 0.13 pC
     - 6.05 pJ
   * - and bitline MIMs 18 um (attempt 7, built)
     - 2.50 pC
     - 0.80 pC
     - 0.72 pC
     - 0.65 pC
     - 0.13 pC
     - 5.74 pJ

Each row is ``signoff sim signoff/keeprail.toml convert --corner tt`` with every block extracted. Attempt 7 meets the 6 pJ of ``energy_1v2``, with codes 47, 35, 31 and 22 at tt.

In the clean-clone ``.ci/run`` of ff0339a, with convert starting from reset, the energy was 5.69 pJ at tt and 5.68 to 5.77 pJ over the corners, and ``energy_1v2`` is met. Two figures moved the wrong way. The mean step at fs_hot rose from 23.1 to 25.0 mV, because its code at 0.9 V rose by one while the one at 0.6 V, among the taps two stages apart, did not; it stays within the 30 mV limit but over the 24 mV kept as margin, and finer taps past stage 61 would restore it (review finding D8; see "Finer taps below stage 73"). The sigma of the rail read at 0.6 V rose from 12.7 to 15.7 mV (limit 45 mV), and the read now ends at 0.10 vdd at ss_cold, 0.6 V, against 0.12 before, since the smaller bitline swings further in the detector's delay.

Finer taps below stage 73
~~~~~~~~~~~~~~~~~~~~~~~~~

fs_hot read 0.6 V at code 40, near stage 71, where the taps that followed stage 61 lay two stages apart, so its 12 codes from 0.6 to 0.9 V gave a mean step of 25.0 mV (review finding D8). The taps now cover every stage from 27 to 72 except the halt stage 62 (tap0 to tap44), then every third stage from 74 to 128 (tap45 to tap63): still 64 taps, reaching stage 128. Above stage 72 lie only the 0.6 V codes of tt, ss_cold and sf_cold, which span 19 to 26 codes from 0.6 to 0.9 V. The transfer table, the typical decode and the line's layout were rebuilt; the line's planted MIM fault moved to stage 75.

convert at the five corners with every block extracted (``signoff sim signoff/keeprail.toml convert --corner C`` on 593b05d; the clean-clone ``.ci/run`` of 00deb16 gave the same figures):

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes at 0.6 / 0.8 / 0.9 / 1.2 / 1.32 V
     - Mean step
     - Energy at 1.2 V
   * - tt
     - 50 / 35 / 31 / 21 / 19
     - 15.8 mV
     - 5.687 pJ
   * - ss_cold
     - 53 / 35 / 32 / 20 / 18
     - 14.3 mV
     - 5.772 pJ
   * - ff_hot
     - 45 / 32 / 28 / 20 / 19
     - 17.7 mV
     - 5.745 pJ
   * - sf_cold
     - 59 / 38 / 33 / 22 / 19
     - 11.5 mV
     - 5.681 pJ
   * - fs_hot
     - 43 / 32 / 28 / 20 / 18
     - 20.0 mV
     - 5.713 pJ

sf_cold reads 59 at 0.6 V, past stage 113, with 5 taps free above it. The line's own sign-off read its taps within 0.047 stage of their runs' straight lines (at most 0.15), with the taps past the halt gate fitted as runs of their own, and the bank captured both of its tap patterns.

Two failures came with the change:

- The line's and the bank's benches carried the old tap stages written out by hand: the line's fit of tap arrivals took its runs from that list, and the bank's tap drivers took their polarity from it. Both were rewritten from ``ip/gen_taps.py``, and ``tests/test_tap_plan.py`` now holds them to the plan.
- In the clean-clone ``.ci/run`` of 593b05d, ``trim_error`` rose from 106 to 128.7 mV, at sf_cold, -40 C and 0.6 V. That corner reads 59 there and trims to 60, ten codes past the typical decode's last code (50, 602 mV), and the decode extended its end step of 13 mV a code to them. That step held near 0.6 V while the taps there were two stages apart; with taps three stages apart it overstates the typical transfer, which gives 7.5 to 12 mV a code below 0.6 V. The model's typical point now also simulates 0.52 and 0.56 V, and the decode runs through the typical transfer to code 58 (526 mV). The rows' rails stay 0.6 to 1.32 V. In the clean-clone ``.ci/run`` of 00deb16, sf_cold at -40 C then read 88.6 mV, and ``trim_error`` 105.5 mV at ss_cold, 85 C and 0.96 V, where no code lies past the decode; the worst at each of the 15 points is in the datasheet.

Drawing the other blocks
~~~~~~~~~~~~~~~~~~~~~~~~

The start tree, the line, the stop tree and the capture bank are drawn by ``layout/start_tree.py``, ``layout/delay_line.py``, ``layout/stop_tree.py`` and ``layout/capture_bank.py``, each placing the kit's PCells one at a time and wiring them by hand. Each has a configuration of kind analog with DRC, LVS, capacitance extraction and rows on the block alone (``signoff run signoff/BLOCK.toml``).

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Matching drawn
     - Rows on the block alone, extracted
   * - Start tree
     - 15.7 x 13.7 um, 26 MOS
     - go's and line_in's branches mirrored about the centre line, equal wires to both pins, three dummies on line_in beyond its output stage
     - launch skew 1.5 ps at ff_hot (at most 7 ps) and at most 2.2 % of a line stage at every corner (at most 10 %)
   * - Delay line
     - 279.5 x 16.8 um, 130 stages and 68 dummies
     - three rows at the bank's 4.2 um tap pitch, every tapped stage in the top row under its pin and its untapped followers below it, equal 5.75 um tap links, a dummy at every free site and both row ends, every MIM unrotated on its own Metal5 plate
     - tap arrivals within 0.04 stage of their runs' straight lines (at most 0.15), no tap past the halt gate moves with run low
   * - Stop tree
     - 271.8 x 16.3 um
     - leaves centred over their groups of the bank, each branch halfway between its leaves (16.8 um to each), an H-tree of 100.8 um from the root to each branch
     - leaf skew at most 0.06 stage, clock gap at most 0.25 stage, run falls 2.2 to 5.5 stages after the last leaf closes
   * - Capture bank
     - 271.8 x 5.85 um, 768 MOS
     - latches in tap order at 4.2 um, true and inverting latch from one core, each leaf's clk and clkb of equal length (36.3 um) on separate layers beside its group
     - two tap patterns captured and held with 0 errors

The first cuts of the drawn blocks met these failures:

- The line's first floor plan was a serpentine with tap wires padded to equal length. Its tap nets carried 7.5 to 15.7 fF, unequal by 4 fF through coupling in the channel. The line became an array with each tapped stage under its own pin.
- Simulated extracted inside the whole circuit, that array slowed every stage by about half: 2.7 to 3.2 fF of wire on each untapped output and 4.7 fF on each tapped one, against a schematic stage load of about 8.6 fF. At tt the codes fell from 47, 35, 29 and 19 to 32, 18, 14 and 8, and the energy at 1.2 V rose to 6.08 pJ (``signoff sim`` of convert with the line and the bank extracted). The MIM shrank from 2 to 1.5 um, each MIM got its own Metal5 plate, the tap links were cut from 16.9 to 5.75 um and the kit's via stacks gave way to single vias. The tapped outputs then carried 2.8 fF and the untapped ones 2.7 fF.
- The bank's clk and clkb first ran side by side and coupled 7.1 fF. They switch in opposite directions, so each leaf's pair drew about twice that. They now run on Metal3 and Metal4 about 0.9 um apart, with 1.2 fF between them, and the bank's 16 clock nets draw about 0.19 pC a conversion at 1.2 V instead of 0.40 pC.
- The stop tree's bench first read a clock gap of 0.70 stage at sf_cold, from that coupling, and 0.38 stage when its line segment carried the schematic's 1 fF of tap wire. With the drawn bank's clock wiring and 5.2 fF of tap wire (2.8 fF in the line, 1.4 fF in the bank and 1 fF between them) it reads 0.25 stage. The capture-complete NAND sits over leaf 7, because routing clk7 to the root made that leaf late. capt was first routed beside stop and picked up 16 fF of coupling, which delayed run by 5 stages at tt. It now runs on the top track.
- The start tree's bench first loaded go with three small gates, while the control drives go into a C-element, a NAND2 and a NAND3 of twice the base drive (about 8.9 um of gate). With that load the extracted skew was 13.7 ps at ff_hot. Two four-times dummy inverters on line_in brought it to 1.5 ps.
- ngspice 45 reads a node past the 99th of an instance line as a parameter when a parameter of that name exists. The bank's bench first named its rail vdd, which signoff also defines as a parameter, so the bank's supply pin was left open and 90 therm bits read wrong at tt. The bench names the rail vdd_cap, as the whole circuit does.
- DRC found Metal1 minimum area in the bank's shared strips (448 errors), Metal2 spacing and off-grid columns in the stop tree, and Metal3 and Metal4 minimum area and notches at via landings in the line and the bank. Each was fixed in the script.

Release runs and CI time
~~~~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/BLOCK.toml --release`` on d14fa2c gave SIGNOFF PASS for each of the five block configurations (event generator, start tree, delay line, stop tree and capture bank), with the planted faults of the event generator and the line caught. The release run of ``signoff/keeprail.toml`` was not made: its plain run already fails the release bar, because ``energy_1v2`` is open at 6.05 pJ and ``read-trip`` and ``brown-out-mode`` are open project rows.

The clean-clone ``bash .ci/run`` of 56112a6 (empty HOME, ``env -i``) took 56 minutes (3365 s), against the 45 minutes aimed at. Its whole-circuit rows took 2880 s, the five block configurations ran beside them and all ended in SIGNOFF PASS, and the faults took 171 s. It exited 1: the model stopped at ss_cold, -40 C, 0.86 V, where the read ended 4 ps inside its window, and that error is not in ``signoff/pending``. The model now runs such a point again with longer windows (d14fa2c); at ss_cold, -40 C that reran 36 of 38 event generator points, because the delay guess there is about 1.5 times short since the drivers were halved. The run time grew from the 43 to 55 minutes of the last revision because every whole-circuit bench now simulates six extracted blocks with their coupling capacitors, and the line carries 68 dummy stages. func still runs twice at tt, 0.8 V, once for each of the two function rows.

``signoff run signoff/BLOCK.toml --release`` on 0ed1788 gave SIGNOFF PASS again for each of the five block configurations. ``signoff run signoff/keeprail.toml --release`` on the same circuit ended in SIGNOFF FAIL, with 19 of 21 rows passed and both faults caught. ``trim_error`` read as an error, because signoff reads the lock's out_of_reach records as file paths ("there is no file line a, ..."), so the row could not stand at the release as an out-of-reach row. ``idle_current`` gave no value, because that working tree had no encoder netlist (``bash flow/netlist.sh`` writes it, and ``.ci/run`` runs it); ``signoff sim signoff/keeprail.toml idle --corner ff_hot`` after the netlist was written read 1.225 uA, as in the CI run. The run printed nothing about the project rows ``read-trip`` and ``brown-out-mode``. Every other row was met with the figures of the CI run: 5.688 pJ at tt, 25.0 mV mean step at fs_hot and agree within 2 codes.

The clean-clone ``bash .ci/run`` of ff0339a (empty HOME, ``env -i``) took 42.6 minutes (2554 s) and exited 0. The transfer table took 148 s with every core, the rows of ``signoff/keeprail.toml`` 2273 s, its two faults 85 s, and the five block configurations, started after the table, ended beside keeprail, each in SIGNOFF PASS. keeprail ended in SIGNOFF OPEN with 20 of 21 rows met: only ``trim_error`` is open, at 106 mV (sf_cold, -40 C). The model's 15 points took 311 to 383 s of CPU each, and one point ran twice. func took 594 to 700 s a run and convert 634 to 802 s.

The trim_error row reads as an error rather than a miss in this run: the lock gives its three out_of_reach records as text, and signoff reads each record as a file path. Its entry in ``signoff/pending`` keeps it open.

The model was the largest part of that run's CPU (about 11,200 s of 26,000 s for the rows). It now simulates the event generator, the line and the noise at every other rail (19 of its 37) and splines their delays onto the rest in log time. On the same netlist at tt, 25 C and at ss_cold, -40 C, the full and the splined grids gave the same codes reading 1 at all 37 rails, one code apart reading 0 at one rail, and the same trim, error after trim, reversals and jitter. The event generator's waits are sized from a correction to the delay guess fitted over that CI run's 555 points, so no point at -40 C or at ss runs twice any more. A point then takes 370 to 430 s of CPU instead of 600 to 1140 s (``signoff sim signoff/keeprail.toml model`` at tt, 25 C and ss_cold, -40 C).

convert no longer spends a conversion priming the circuit. In func the first conversion after reset reads the same code as the two after it at every corner, with conversion times within 0.1 %, so the five conversions at 0.6, 0.8, 0.9, 1.2 and 1.32 V follow reset directly. At tt it read codes 48, 35, 31, 21 and 19 and 5.69 pJ (``signoff sim signoff/keeprail.toml convert --corner tt``). The transfer table now runs before the block configurations start, so its 80 runs have every core.

``reltol=1e-3`` was tried once more on this build. At tt, convert read codes 49, 36, 33, 23 and 20 and 6.049 pJ in 9 minutes, against 50, 36, 33, 23, 20 and 6.047 pJ in 16 minutes at 1e-4 (before the bitline MIMs were cut). func and convert at ss_cold ran, but both stopped at sf_cold with a time step too small 1.24 us into the run (``signoff sim`` of a copy of ``signoff/keeprail.toml`` with the option changed). The benches stay at 1e-4.

The clean-clone ``bash .ci/run`` of 593b05d (the finer taps) took 42.5 minutes and exited 0: 156 s for the transfer table, 2250 s for the rows of ``signoff/keeprail.toml`` (SIGNOFF OPEN, 20 of 21 rows met, only ``trim_error`` open, at 128.7 mV), 91 s for its faults, every block configuration in SIGNOFF PASS and 260 tests passed. That of 00deb16 (the decode to 0.52 V) took 47.7 minutes and exited 0, with 2533 s for the rows of ``signoff/keeprail.toml`` (SIGNOFF OPEN, 20 of 21 met, ``trim_error`` open at 105.5 mV), every block configuration in SIGNOFF PASS and 262 tests passed. That of 22ed24b, which changed only the documents, took 46.3 minutes (2454 s for the rows, 120 s for the faults) with the same figures and verdicts. Both are over the 45 minutes aimed at. The model points of 00deb16 took 309 to 376 s of ngspice time each, as before, and the typical one 349 s with its two extra rails. func and convert each ran 12 to 15 minutes a run, all with the block configurations beside them. recover, the last bench that signoff starts, began when the model and agree were still running and ended 3.5 minutes after every other bench, 6.4 minutes after it began. A longest time step of 5 ns in recover, to skip its idle stretches faster, stopped with a time step too small 70 ns into the rail ramp, at the start tree's launch node (``signoff sim signoff/keeprail.toml recover --corner tt`` on a copy), so the benches keep the 1 ns of their time step as their longest step.

``signoff run signoff/BLOCK.toml --release -j 1`` on 00deb16 (in the clone of that CI run) gave SIGNOFF PASS for each of the five block configurations, with the planted faults of the event generator and the line caught. ``signoff run signoff/keeprail.toml --release`` on the same clone ended in SIGNOFF FAIL after 2689 s of rows, with 20 of 21 rows passed and both faults caught: ``trim_error`` read as an error, because signoff reads the lock's out_of_reach records as file paths, as on 0ed1788. ``idle_current`` was met this time (the clone held the encoder netlist). The run printed nothing about the project rows ``read-trip`` and ``brown-out-mode``.

Crossings
~~~~~~~~~

The crossings are run outside CI by ``make crossings`` (``bench/crossings.py``, four runs at a time, one core each). The table below is from its run on 6e53997, with the control sized for its wires. Each crossing runs the event generator's own bench (``signoff/crossings_eventgen.toml``) and func, the shortest bench that holds the start tree, the line, the stop tree and the capture bank (``signoff/crossings.toml``), both with the core and the control extracted. Both files add the two passives-against-transistors corners to the specification's five. At ss_cold, ss_bcs and ff_wcs, func also ran at 0.8 and 1.32 V, since the rails of ``function_tt`` apply at every corner named on the command line.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Corner
     - Event generator at 0.6 V
     - func at 0.6 V
     - func at 0.8 and 1.32 V
   * - Slow and cold
     - ss, -40 C, res and cap wcs
     - 0 errors, t_eg 341 ns, read ends at 0.12 vdd
     - 0 errors, codes 53, 53, 53, 399 ns
     - 0 errors
   * - Fast and hot at low supply
     - ff, 85 C, res and cap bcs, 0.6 V
     - 0 errors, t_eg 30.4 ns, read ends at 0.37 vdd
     - 0 errors, codes 43, 43, 43, 36.2 ns
     - not run (func at ff_hot, 1.32 V runs in CI)
   * - Slow transistors, fast passives
     - ss, -40 C, res and cap bcs
     - 0 errors, t_eg 325 ns, read ends at 0.11 vdd
     - 0 errors, codes 56, 56, 56, 383 ns
     - 0 errors
   * - Fast transistors, slow passives
     - ff, 85 C, res and cap wcs
     - 0 errors, t_eg 31.7 ns, read ends at 0.39 vdd
     - 0 errors, codes 40, 40, 40, 37.5 ns
     - 0 errors

No block stopped working or missed a row at a crossing, so none of them became a row of the project's own configuration. The data skew of t_eg at the crossings is at most 0.13 % (ss_bcs). With the first control the code at ss_bcs moved by one between the bl-side and blb-side reads. The wall times (30 to 36 minutes for func at the slow corners, where it runs at three rails one after another) were taken on a machine shared with another run.

Design failures
---------------

Start tree inverted go
   The first start tree had an even number of stages behind its NOR gate, so go and line_in were high while start was low and the event generator converted during reset. Found in the first whole-circuit run at tt. Fixed by taking both branches straight from the NOR gate through two stages each.

Stale therm during done
   done was first made to wait for the tail, while the latches opened again as soon as stop fell. therm then followed the falling edge down the line while done was still high. Fixed by holding the stop tree's root high while done is high, so the latches keep the code until done falls.

Simulation time
   A 400 ns run of the first whole circuit (400 stages, 82 latches, about 2000 devices) took over six minutes at tt. The line stage was lengthened (2 um channel), which cut the stages to 180, and the latch lost its output inverter (10 devices). ngspice's maximum time step equals the tran step argument, so the first sweeps with a 1 ps step ran for minutes each. The benches now use 1 ns and end with ``stop when`` once the last conversion is done.

Timestep too small at ff_hot
   With ``reltol=1e-3`` the idle bench stopped at ff_hot, 85 C at the first start edge (node ``xstart.start_n``). trap integration and tighter abstol did not help. ``reltol=1e-4`` with gear integration runs, at about 2.5 times the cost, and is used everywhere.

Power-up pulses in the line
   func at fs_hot, 0.6 V reported no free tap at the top in its first conversion: the last tap was set. The ramp from 0 V leaves pulses in the line, and with rst_n released 40 ns after the ramp they were still travelling when the first conversion captured. One traversal at ss_cold, 0.6 V takes about 480 ns (180 stages of 2.7 ns), so rst_n must now stay low for 600 ns after the rail is up, and the benches do so.

Fault run voided instead of failing
   The first CI run planted the write-data fault and func found three errors at every rail, but the post script printed each one on a line starting with ``error:``, which signoff takes as a broken run, so the fault counted as not caught. The lines now start with ``miss:``.

Conversion bench saw a start during the ramp
   The kit buffer that drives start glitched while the rail ramped from 0 V, and convert counted six conversions. Edges before rst_n rises now belong to the power-up and are not counted (``bench/measure.py``, tested).

Conversion counting took the next conversion's done
   The first conversion counter paired a start with the first done edge after it, so a missing done was hidden by the next conversion's edge. The test with a dropped done found it; done edges must now fall before the next start.

Read detector lags the bitline at low rail
   The first read detector (0.3 um pMOS against a 1.2 um nMOS) let the falling bitline reach 0.069 V at tt, 0.6 V before rdd rose, so every read swung the bitline nearly to ground. A balanced inverter alone did not help: near 0.6 V both of its devices are close to threshold, the static trip lies at 0.48 to 0.58 vdd, but the output needs several ns to charge its load while the bitline falls about 25 mV/ns, and the trip seen by the controller was still 0.17 vdd. The read inverters now have a 4.8 um pMOS and a 1.2 um nMOS, and the word line is dropped by a driver gate (``kr_wldrv``) one stage after them instead of six. The read ends at 0.26 vdd at tt, 0.6 V, 0.13 vdd at ss_cold, 0.6 V, and 0.39 to 0.45 vdd at 1.32 V (``signoff sim signoff/eventgen.toml eventgen`` at each corner). The 0.4 to 0.5 vdd aim is met at 1.32 V only.

Start held high through a reset
   With start high while rst_n rose, the first run of the reset recovery bench gave code 16 against 23 and read back 0. The start tree launched go at once, the write detector saw the cell still holding the reset data, and the write and restore were skipped. The event generator now raises ``ready`` once reset has ended with the enable low and both bitlines restored, and the start tree waits for it. The same bench then gave code 23 before and after the reset (``signoff sim signoff/keeprail.toml recover --corner tt``).

Output loads wired backwards
   The first output loads put each pin on the output of the kit's inv_1, whose port order starts with its output (Y A VDD VSS), so every load fought its pin. The idle bench at ff_hot showed it as 85 uA drawn by the event generator, whose rbit driver held rbit at 0.91 V against the load. The loads now take the pin on A.

Odd stage count inverted the tail
   The first build of the short-nMOS line had 125 stages. With an odd count the tail falls when the start edge arrives, so the done logic took the edge's arrival for its return and let done fall while the last stages still held the previous edge. func at fs_hot read the top two taps set in its second and third conversions (0 free taps at the top), and sf_cold had only 3 free taps at the top (code 59 of 62). The line now has 130 stages and 64 taps, up to stage 128, and ``ip/gen_taps.py`` refuses an odd count. Both figures come from the clean-clone ``.ci/run`` of the 125-stage build. With 130 stages, ``signoff sim signoff/keeprail.toml func`` gave 0 errors at fs_hot (0.6, 0.8 and 1.32 V) and at sf_cold (code 59 of 64).


Encoder wait in the wrong place
   The first encoder waited before registering therm and then registered code one clock later. ngspice runs of its synthesised paths (``python3 flow/lowrail.py``) gave 207 ns for the count and add at 0.6 V, ss, -40 C, so no wait before therm could help. A decoded state also drove the load enable of the 64 therm flops, which took 85 ns there and 19 ns at tt, 0.6 V. The count and add now get ``COUNT_WAIT`` clocks (4), and the load enable comes straight from a flop of its own. The highest clock at each rail is in the datasheet.

Model reads one code high
   The agreement bench gave the model one code above the whole circuit at four corners and two at fs_hot, at 0.8 V. In a rerun at tt, tap 35 crossed half rail 156 ps before clk0 and its latch still did not flip, so the bias is the capture latch's setup time, which the model leaves out. It is within the 2 codes of ``model_agreement``, and measuring the setup in the model's line deck is not built.

Layout script stopped at its cleanup
   The first clean-clone run without ``PYTHONDONTWRITEBYTECODE`` in the environment stopped in ``make layout``: the kit's PCell imports wrote a ``__pycache__`` folder into the script's scratch folder, and the cleanup removed files only. The script now removes the whole folder.

Open bitline capacitor in the model
   The planted fault ``tests/faults/bitline_capacitor_open.patch`` leaves the bl-side capacitor off its net in the layout. The event generator's bench catches it through ``eg_data_symmetry``: t_eg reads 78.9, 58.6 and 78.7 ns over three conversions at tt, 0.6 V (27 % skew against 0.12 % on the clean layout). The model's first rerun on the faulted layout stopped with a time step too small at ten rails from 0.80 V up, three times over. The failure was the operating point, because the capacitor's loose plate is a node with no DC path. The model ran these points again with shorter steps, which cannot help an operating point. Its log had also put part of each failure's text under the rail before, because ngspice writes its errors unbuffered and its echo lines through a buffered stdout. The model now runs ngspice with both streams line-buffered, and runs a point whose operating point failed again with every node shunted to ground through 1 Tohm. The rerun at tt and 25 C (``signoff sim signoff/keeprail.toml model`` on a patched copy) then finished at every rail, 6 of them shunted, and printed t_eg_skew_pct = 28.8 against 0.19 on the clean layout and trim_error_mv = 423 against 10.3. ``model_data_symmetry`` holds the model's skew at tt and 25 C to 2 %, and the fault's entry in ``signoff/keeprail.toml`` reruns that row.

Drawn control slows the event generator by a third
   The control's schematic carried no wire loads inside it, only the estimated wires to the core. Drawn by ``layout/eg_control.py`` and extracted, its nets added 213 fF, which at 0.6 V is about as much as the gate load of its minimum-size gates. The largest were rst_n (34 fF, static in a conversion), b (19 fF) and a (11 fF). Every phase of the self-timed cycle slowed by about the same factor, and t_eg at 0.6 V grew from 78.7 to 104.8 ns at tt, from 344 to 476 ns at ss_cold and from 29.9 to 39.1 ns at ff_hot (``signoff run signoff/eventgen.toml``, both parts extracted). Gates placed in netlist order gave about 250 fF, and a first single-row draft 818 fF with t_eg at 196 ns, so the gate order is chosen by a seeded annealing over three seeds. In the whole circuit at tt the codes rose from 48, 35, 29 and 19 to 60, 44, 40 and 31 at 0.6, 0.8, 0.9 and 1.2 V, which left only 4 of the 64 taps free at 0.6 V. Followed edge by edge at tt, 0.6 V, the 26 ns were spread along the whole loop: 2.4 to 2.8 ns in each C-element, 2 to 3.3 ns in the precharge and word-line chain at each of write start, read start and word-line fall, and 2.2 ns in the restore dwell.

   The eight-gate dwell after the restore trip was removed, and the C-elements (doubled set stacks, tripled output) and the gates on the loop from go to stop now have twice the base drive. Precharge stays on after the trip while b, the read request and the precharge driver answer, which is still a timing assumption. Doubling the C-elements alone gained little, because their larger inputs loaded the gates that drive them. Every netlist change redraws the whole control, and the annealed placement moved single nets by several fF (b between 12 and 21 fF). One draft gave 1.03 % data skew at sf_cold, within the 2 % of ``eg_data_symmetry`` but above the 1 % aimed at here, because its placement left bli and blbi at 4.1 and 6.2 fF. The next draft, with the restore gate back at its base size, placed them evenly.

   Drawn and extracted, t_eg now lies within -0.9 to +1.6 % of the first control's schematic at 0.6 V and -1.7 to -0.2 % at 1.32 V at the five corners (79.9 ns at tt and 341 ns at ss_cold, 0.6 V), with 0 errors, at most 0.27 % data skew and both bitlines at 1.003 to 1.011 vdd at read start (``signoff sim signoff/eventgen.toml eventgen`` at each corner, and again with ``--at vdd=1.32``). ready comes 99 ns after reset at ss_cold, 0.6 V. The ratio of t_eg at 0.6 V to t_eg at 1.32 V moved by at most 3.4 % (ff_hot), because the dwell scaled less with the rail than the rest of the loop. The control has 196 devices in 1123 um\ :sup:`2`. Its charge a cycle at 1.32 V is 13 % above the first schematic's, from the wires and the larger gates, so the energy at 1.2 V rose from 6.61 to 7.01 pJ at tt. The whole-circuit benches of ``signoff/keeprail.toml`` now simulate both parts extracted. convert at tt gave codes 49, 35, 29 and 19, and func at sf_cold code 59 of 64 with 0 errors at 0.6, 0.8 and 1.32 V, as with the first schematic (``signoff sim signoff/keeprail.toml convert --corner tt`` and ``func --corner sf_cold``).
