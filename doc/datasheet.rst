keeprail datasheet
==================

keeprail is a supply monitor for IHP SG13G2 that needs no reference. It turns the rail of an energy-harvesting sensor node (0.6 to 1.32 V, -40 to 85 C) into a thermometer code and, through its encoder, into a trimmed 7-bit code. A start edge launches a self-timed 6T cell and an sg13_lv inverter line together. The cell's read discharges a 0.55 pF bitline (an 18 um MIM and its wire) through its access and pull-down stack, and when it completes, a bank of 64 latches records how far the start edge has run down the line. The stack slows faster than the line's stages as the rail falls, so the code falls as the rail rises. Every block runs from the monitored rail, and there is no bandgap, comparator or bias current.

Each figure below names the run that made it and whether it comes from the model, from the schematic or from extracted layouts. "All extracted" means that the event generator's core and control, the start tree, the line, the stop tree and the capture bank were all simulated from their drawn layouts, and only the kit's own cells in the testbenches from their netlists. "CI run" is the clean-clone ``.ci/run`` of revision 00deb16, whose ``signoff run signoff/keeprail.toml`` ran every bench at the five corners named in each table.

Block diagram
-------------

::

                                rail (vdd) powers every block

  rst_n ---------+-------------------------------+------------------------------+
                 |                               |                              |
                 v                               v                              v
           +------------+     go      +-------------------------+  stop  +-----------+
  start -->| start tree |------------>| event generator         |------->| stop tree |--> done --+
           |            |<------------| (core and control)      |        |           |           |
           +------------+    ready    +-------------------------+        +-----------+           |
                 |                                |                   ^  |       |               |
                 | line_in                        +--> rbit      last |  | run   | clk, clkb     |
                 v                                                    |  v       v (8 pairs)     |
           +---------------------------------------------------------+     +--------------+     |
           | delay line: 130 stages, halt gate after stage 62        |     | capture bank |     |
           +---------------------------------------------------------+     | (64 latches) |     |
               |tap0   |tap1   ...   |tap34     |tap35   ...   |tap63      |              |     |
               +-------+-------------+----------+--------------+---------->|              |     |
                                                                           +--------------+     |
                                                                                  | therm[63:0] |
                                                                                  v             |
                                                      clk, rst_n, trim[5:0] -->+---------+<-----+
                                                                               | encoder |--> code[6:0], valid
                                                                               +---------+

The start tree launches go and line_in together once the event generator has signalled ready after reset. The event generator writes the cell, restores both bitlines and reads the cell back, and its stop marks the end of the read. The line has 130 stages and 64 taps: every stage from 27 to 72 except the halt stage 62 (tap0 to tap44), then every third stage from 74 to 128 (tap45 to tap63). The stop tree turns stop into 8 clock pairs, each closing a group of 8 neighbouring latches, and raises done. Once the bank has closed, it lowers run, which parks the line's stage 63, so at 0.9 V and above the edge stops at stage 62 instead of running the whole line. The encoder (``rtl/keeprail_encoder.sv``) synchronises done, registers therm, removes single bubbles, counts the bits set and adds the trim.

Pins
----

The analog macro is the subcircuit ``keeprail`` in ``ip/keeprail.sp``. Its pins are, in this order:

::

  .subckt keeprail start rst_n done rbit
  + therm0 therm1 ... therm63
  + vdd_start vdd_eg vdd_line vdd_stop vdd_cap vss

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - start
     - input
     - A rising edge starts a conversion. Keep it high until valid rises, then lower it.
   * - rst_n
     - input
     - Low forces idle, writes 0 into the cell, clears rbit and holds the line empty.
   * - done
     - output
     - High while therm holds a captured code.
   * - rbit
     - output
     - Value read back in the last conversion.
   * - therm0 to therm63
     - output
     - Bit i is high when the start edge had passed tap i at capture. Held while done is high.
   * - vdd_start, vdd_eg, vdd_line, vdd_stop, vdd_cap
     - supply
     - The monitored rail, one pin a block so that each can be metered. Join them in the integration.
   * - vss
     - supply
     - Ground.

The encoder ``keeprail_encoder`` has these ports:

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - Node clock, 50 MHz.
   * - rst_n
     - input
     - Asynchronous reset, active low. Connect it to the macro's rst_n.
   * - done, therm[63:0]
     - input
     - From the macro.
   * - trim[5:0]
     - input
     - Signed code offset, found once at 0.8 V and 25 C.
   * - code[6:0]
     - output
     - Bits set, after bubble removal, plus trim, saturated to 0 and 127.
   * - valid
     - output
     - Rises when code is registered and falls after done has fallen.

Every output of the macro was loaded with a kit inv_1 input and 10 fF of wire in the testbenches. Drive start and rst_n from a kit buffer or a gate of similar strength.

Conversion protocol
-------------------

The protocol is four-phase:

1. Hold rst_n low while the rail ramps and for at least 600 ns after the rail is up. This is one traversal of the line at ss_cold, 0.6 V, so the line is flushed of what power-up left in it.
2. Raise start at least 150 ns after rst_n has risen, and only while done and valid are both low. The event generator raises its internal ready at most 123 ns after rst_n (ss_cold, 0.6 V, ``signoff run signoff/eventgen.toml``, core and control extracted), and the start tree holds an earlier start until then.
3. done rises when therm has been captured. The encoder registers therm four clocks after done rises (two in its synchroniser and WAIT = 2 more), gives the count and add four clocks (COUNT_WAIT = 4), then registers the code and raises valid, about ten clocks after done.
4. Lower start once valid has risen. done falls after start has fallen, the event generator has returned to idle and the start edge has left the line up to its halt gate. valid falls after the synchronised done has fallen.

To recover a stalled conversion, hold rst_n low for at least 600 ns. start may stay high meanwhile. The reset recovery bench (``signoff sim signoff/keeprail.toml recover --corner tt``) resets inside a conversion with start held high and reads the same code before and after.

.. list-table:: Conversion time, start rising to done rising (convert at the five corners, all extracted, CI run)
   :header-rows: 1

   * - Rail
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
     - Limit
   * - 0.6 V
     - 106.8 ns
     - 465.7 ns
     - 40.9 ns
     - 189.3 ns
     - 75.9 ns
     - 1000 ns
   * - 1.2 V
     - 8.2 ns
     - 10.4 ns
     - 6.4 ns
     - 8.1 ns
     - 8.3 ns
     - 20 ns

Encoder clock against the rail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The encoder runs from the monitored rail. The kit's Liberty covers 1.08 V and above, where the encoder closes at 50 MHz at the slow and fast corners with a 5 % derate (``bash flow/run.sh``: 0 routing and antenna violations, worst slack 0.36 ns at the slow corner and 0.099 ns at the fast corner, both hold). Below 1.08 V it is not timed by Liberty. Its worst count path (therm register to code), its worst control path (the therm register's load enable) and its worst hold path were taken from the routed netlist with its wire capacitance and simulated in ngspice with the kit's standard-cell netlists (``python3 flow/lowrail.py`` after ``bash flow/run.sh``). The count path has COUNT_WAIT = 4 clocks, so the least clock period is the larger of the control path's period and a quarter of the count path's.

.. list-table:: Least clock period of the encoder against the rail (ngspice, routed netlist)
   :header-rows: 1

   * - Rail
     - Corner
     - Count path
     - Control path
     - Hold margin
     - Highest clock
   * - 0.6 V
     - ss, -40 C
     - 210.8 ns
     - 74.8 ns
     - 12.6 ns
     - 13 MHz
   * - 0.6 V
     - sf, -40 C
     - 90.0 ns
     - 22.1 ns
     - 5.9 ns
     - 44 MHz
   * - 0.6 V
     - tt, 25 C
     - 52.2 ns
     - 17.6 ns
     - 3.4 ns
     - 50 MHz
   * - 0.8 V
     - ss, -40 C
     - 23.8 ns
     - 8.9 ns
     - 1.6 ns
     - 50 MHz
   * - 1.08 V
     - ss, -40 C
     - 6.9 ns
     - 2.7 ns
     - 0.5 ns
     - 50 MHz, and timed by the flow from here up

At 50 MHz the encoder therefore works from 0.8 V up at ss, -40 C, the slowest corner simulated, and at 0.6 V at tt. Below 0.8 V on the slow corners, clock it at 13 MHz or less (a divided node clock), or hold the rail above 0.8 V while you read it. Hold margins are positive at every rail, so a slow clock is always safe. Release rst_n in step with clk, since the encoder has no reset synchroniser of its own.

Code against rail
-----------------

The code is the number of therm bits set. At tt and 25 C (convert, all extracted, CI run), with the spread over the five corners, each at its own temperature:

.. list-table::
   :header-rows: 1

   * - Rail
     - 0.6 V
     - 0.8 V
     - 0.9 V
     - 1.2 V
   * - Code at tt, 25 C
     - 50
     - 35
     - 31
     - 21
   * - Least and largest over the corners
     - 43 (fs_hot) to 59 (sf_cold)
     - 32 to 38
     - 28 to 33
     - 20 to 22

Neighbouring rails are at least 3 codes apart at every corner (ss_cold, 0.8 and 0.9 V) and the mean step from 0.6 to 0.9 V is at most 20.0 mV (fs_hot, 15 codes), against limits of 1 code and 30 mV. No bubble was seen at any rail or corner. At 1.32 V the codes are 18 to 19.

.. image:: code_vs_rail.png

The plot comes from the model at 25 C, in 20 mV steps, with the blocks simulated every 40 mV and their delays splined between (the model bench at the five corners and -40, 25 and 85 C, all extracted, CI run; ``make plots`` runs the same bench and draws the plots). The model reads within 2 codes of the whole circuit at 0.8 V at every corner (``agree``: 0 at tt and sf_cold, 2 at ss_cold, ff_hot and fs_hot). It takes the drawn wire on the line's nodes and the bank's clock pair from the extraction, and leaves out the capture latch's setup time.

Error after trim
----------------

The code is decoded to a rail through the typical transfer (tt, 25 C, ``model/decode.csv``). The model takes that transfer from 0.52 to 1.32 V, so the table holds codes 18 to 58. Past its ends the decode extends its end step; in the CI run two trimmed codes went past it, both at sf_cold and -40 C. The trim is the code offset, set on trim[5:0], that makes the code read 0.8 V at 0.8 V and 25 C. With mismatch, the two data states of one die can differ by more than the 2 % bar (a failing case at tt, 0.6 V), so find the trim from the mean of two successive conversions. The error after trim is the worst difference between the decoded and the true rail over 0.6 to 1.0 V.

.. list-table:: Worst error after trim over 0.6 to 1.0 V (model, all extracted, CI run)
   :header-rows: 1

   * - Corner
     - Trim (codes)
     - -40 C
     - 25 C
     - 85 C
   * - tt
     - 0
     - 95 mV
     - 13 mV
     - 101 mV
   * - ss_cold
     - +1
     - 58 mV
     - 33 mV
     - 105 mV
   * - ff_hot
     - 0
     - 96 mV
     - 25 mV
     - 96 mV
   * - sf_cold
     - +1
     - 89 mV
     - 31 mV
     - 93 mV
   * - fs_hot
     - 0
     - 96 mV
     - 30 mV
     - 91 mV

The worst is 105 mV at ss_cold, 85 C, against the specification's 60 mV. At 25 C the error stays within 33 mV at every corner, and the rest comes from temperature. Above 0.9 V a code is about 40 mV of rail at tt, so a trim one code off its best costs up to that much. The model's code is monotonic in 20 mV steps from 0.6 to 1.32 V at every corner and temperature (0 reversals).

.. image:: error_after_trim.png

The error after trim misses the specification's 60 mV. Every structure of the kit that was measured slows with temperature at close to the same rate as with the rail, so a one-point trim leaves the rail read moving by 1 to 2 mV/K. The design notes give the three line designs that were tried.

Other figures
-------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
     - Run and source
   * - Energy per conversion at 1.2 V
     - at most 6 pJ
     - 5.69 pJ at tt (5.68 to 5.77 pJ over the corners)
     - convert, all extracted, CI run. A start cycle draws 2.48 pC in the event generator, 0.80 pC in the line, 0.72 pC in the stop tree, 0.63 pC in the capture bank and 0.13 pC in the start tree. Before the control's drivers were sized to their loads and the bitline MIMs cut from 20 to 18 um it drew 2.79, 0.80, 0.72, 0.62 and 0.12 pC (6.05 pJ, CI run of 56112a6), and before the line halted after capture and the stop tree was regrouped 2.83, 1.56, 0.88, 0.50 and 0.10 pC (7.01 pJ, with only the event generator drawn).
   * - Idle current at 1.32 V, 85 C, ff
     - at most 2 uA
     - 1.23 uA
     - idle at ff_hot, all extracted, CI run, current averaged 200 ns after a conversion
   * - Encoder leakage at 1.32 V, 85 C, ff
     - reported
     - 8.8 uA
     - idle at ff_hot, CI run: the synthesised encoder alone on the rail and held in reset, current averaged 110 to 310 ns after the rail settled (8.845 uA)
   * - Sigma of the rail read at 0.6 V before trim
     - at most 45 mV
     - 15.7 mV (the samples read 572 to 638 mV at 0.6 V through the transfer table of the drawn blocks)
     - mismatch, 30 fixed-seed samples of the event generator and a line segment at tt, all extracted, CI run
   * - Edge jitter, an estimate
     - reported
     - 112 ps at tt, 25 C; at most 289 ps (ss, -40 C), CI run
     - Model: output noise over slope from .noise of one line stage and of the read, summed over the stages passed. It is not a transient noise run and is likely high, because a stage held at its switching point integrates its full noise.
   * - Code difference between the two data states
     - 2 % of t_eg
     - without mismatch, 0.30 % at tt, 0.6 V and at most 0.39 % over the corners, and 0.26 % in the model at tt, 25 C
     - ``signoff run signoff/eventgen.toml`` in the CI run, core and control extracted; model at every corner and temperature
   * - Area
     - 
     - Event generator core 1462 um\ :sup:`2`, control 1175 um\ :sup:`2`, start tree 215 um\ :sup:`2`, line 4695 um\ :sup:`2`, stop tree 4430 um\ :sup:`2`, capture bank 1590 um\ :sup:`2`. Encoder 18,100 um\ :sup:`2` of cells in a 66,000 um\ :sup:`2` block at 35 % utilisation.
     - The layout scripts in ``layout/`` and their block configurations; ``bash flow/run.sh``.


Layout
------

Every analog block is drawn with the kit's PCells, placed one at a time by a short KLayout script, and signed off as a block by its own configuration (DRC, LVS, capacitance extraction and rows on the block alone). Every whole-circuit figure of this datasheet simulates all six parts extracted.

.. list-table::
   :header-rows: 1

   * - Block
     - Script and configuration
     - Size
     - Rows on the block alone
   * - Event generator core
     - ``layout/eventgen.py``, ``signoff/eventgen.toml``
     - 43.2 x 33.9 um (1462 um\ :sup:`2`)
     - three conversions with 0 errors and a data skew of at most 0.17 % at 0.6 V without mismatch, every corner
   * - Event generator control
     - ``layout/eg_control.py``, ``signoff/eventgen.toml``
     - 45.9 x 25.6 um (1175 um\ :sup:`2`), 196 MOS
     - with the core
   * - Start tree
     - ``layout/start_tree.py``, ``signoff/start_tree.toml``
     - 15.7 x 13.7 um (215 um\ :sup:`2`), 26 MOS
     - launch skew 1.5 ps at ff_hot, at most 2.2 % of a line stage at every corner
   * - Delay line
     - ``layout/delay_line.py``, ``signoff/delay_line.toml``
     - 279.5 x 16.8 um (4695 um\ :sup:`2`), 130 stages and 68 dummies
     - tap arrivals within 0.05 stage of their runs' straight lines; no tap past the halt gate moves once run is low
   * - Stop tree
     - ``layout/stop_tree.py``, ``signoff/stop_tree.toml``
     - 271.8 x 16.3 um (4430 um\ :sup:`2`)
     - leaf skew at most 0.06 stage, clk-clkb gap at most 0.25 stage, run falls 2 to 5.5 stages after the bank closes
   * - Capture bank
     - ``layout/capture_bank.py``, ``signoff/capture_bank.toml``
     - 271.8 x 5.85 um (1590 um\ :sup:`2`), 768 MOS
     - two tap patterns captured and held with 0 errors

The core is mirror-symmetric, with the bitlines side by side and the two MIM capacitors matched. The control's gates are in four rows whose order is chosen by a seeded annealing to shorten the wires. The start tree's go and line_in branches are mirrored about its centre line. The line is three rows of stages at the bank's 4.2 um tap pitch, with every tapped stage in the top row under its pin, its untapped followers below it, a dummy at every free site and every MIM unrotated on its own Metal5 plate. The bank abuts the line's tap edge, and the stop tree lies above the bank with each leaf over its group of eight latches, each branch halfway between its leaves and the same 100.8 um from the root to every branch.

.. image:: eg_core_layout.png

.. image:: eg_control_layout.png

.. image:: start_tree_layout.png

.. image:: delay_line_layout.png

.. image:: stop_tree_layout.png

.. image:: capture_bank_layout.png

The plots are made by ``python3 doc/plots.py`` from the model runs named above, and each layout picture by its script with ``--png``.
