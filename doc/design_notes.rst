keeprail design notes
=====================

These notes record how the first circuit was sized, from which runs, and every design failure met on the way with its cause and fix. Figures name the command that made them. All of them are schematic figures with the kit's PSP models in ngspice 45.

How the count carries the rail
------------------------------

The count is N(V) = (t_eg + t_stop) / t_stage. The first block sweeps (a 0.6 pF bitline discharged through a 2 um access and pull-down stack, against chains of candidate line stages, at five corners and three temperatures) showed that the stack and a short-channel inverter slow down at almost the same rate as the rail falls. With a line stage of L = 0.13 um, d ln N/dV stayed between -0.5 and 0.3 per volt, far too flat to use. The sensitivity comes from the line's long channel, whose threshold lies below the stack's. It grew with L:

.. list-table:: d ln N/dV over 0.6 to 0.9 V, read stack against candidate line stages (first exploration, 25 C)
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
     - Eight times the stack, so write and restore shrink against the read.
   * - Restore detector
     - skewed NAND, trip near 0.7 vdd, then eight gates of dwell
     - No gate trips at 0.85 vdd at 1.2 V. The dwell keeps precharge on while the bitlines reach 0.9 vdd.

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

Conversion bench saw a start during the ramp
   The kit buffer that drives start glitched while the rail ramped from 0 V, and convert counted six conversions. Edges before rst_n rises now belong to the power-up and are not counted (``bench/measure.py``, tested).

Conversion counting took the next conversion's done
   The first conversion counter paired a start with the first done edge after it, so a missing done was hidden by the next conversion's edge. The test with a dropped done found it; done edges must now fall before the next start.
