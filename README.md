# keeprail

keeprail is a reference-free supply monitor for IHP SG13G2. It turns the rail of an energy-harvesting sensor node (0.6 to 1.32 V, -40 to 85 C) into a thermometer code without a bandgap or a comparator. A start edge launches a self-timed 6T cell and an sg13_lv inverter line together. The cell's completion arrives after a bitline has discharged through its access and pull-down stack, and a bank of latches records how far the start edge has run down the line by then. The stack slows faster than the line's short, lightly driven stages as the rail falls, so the code falls as the rail rises. Every block runs from the monitored rail.

```
                               rail (vdd) powers every block

 rst_n ---------+-------------------------------+------------------------------+
                |                               |                              |
                v                               v                              v
          +------------+     go      +-------------------------+  stop  +-----------+
 start -->| start tree |------------>| event generator         |------->| stop tree |--> done
          |            |<------------| (core and control)      |        |           |
          +------------+    ready    +-------------------------+        +-----------+
                |                                |                        ^       |
                | line_in                        +--> rbit           tail |       | clk, clkb
                v                                                         |       | (12 pairs)
          +---------------------------------------------------------+     |       v
          | delay line: 130 stages                                  |-----+  +--------------+
          +---------------------------------------------------------+        | capture bank |--> therm[63:0]
              |tap0   |tap1   ...   |tap34     |tap35   ...   |tap63         | (64 latches) |
              +-------+-------------+----------+--------------+------------->|              |
                                   tap[63:0]                                 +--------------+
```

The start tree launches go and line_in together, once the event generator has signalled ready after reset. The event generator writes the cell, restores the bitlines and reads the cell back, and its stop marks the end of the read. The delay line has 130 stages and 64 taps. The taps sit at every stage from 27 to 61 (tap0 to tap34) and then each about 2.5 % further along the line than the one before, up to tap63 at stage 128. The stop tree turns stop into 12 clock pairs that close the capture bank's latches, and raises done. rst_n goes to the start tree, the event generator and the stop tree.

The code is the number of therm bits set, and it falls as the rail rises.

## Files

The transistor blocks are hand-written ngspice netlists. The tap plan (stages, tap positions and latch polarity) lives in `ip/gen_taps.py`, which writes the files marked as generated below. The event generator's analog core is also drawn, by `layout/eventgen.py`. The thermometer-to-binary encoder and the Python model are not built yet, and `signoff/pending` lists them.

| File | Contains |
|---|---|
| `ip/keeprail.sp` | Top level (generated) |
| `ip/start_tree.sp` | Start tree, which gates start with rst_n and ready and drives go and line_in |
| `ip/eventgen.sp` | Event generator, which wraps its core and its controller with the wires between them |
| `ip/eg_core.sp` | Event generator's analog core, the part that is drawn: 6T cell, weak pull-ups, bitline capacitors, precharge, write driver and the detectors' input stages |
| `ip/eg_control.sp` | Event generator's controller: write, restore and read phases, ready and the read-back latch behind rbit |
| `ip/delay_line.sp` | Delay line (generated) |
| `ip/stop_tree.sp` | Stop tree and done logic |
| `ip/capture_bank.sp` | Capture latches (generated) |
| `ip/gates.sp` | Gates shared by the blocks |
| `layout/eventgen.py` | Layout of the event generator's analog core, written to `build/gds/eg_core.gds` (`--png` also writes `doc/eg_core_layout.png`) |
| `bench/*.sp` | Testbenches, with the instance and probes in `bench/keeprail_dut.inc` (generated) |
| `bench/post.py`, `bench/measure.py` | Figures that the testbenches print |
| `bench/demo.py` | Demo run behind `make demo` |
| `signoff/` | Sign-off configurations, limits and the pending list |
| `model/` | Sweeps and the transfer table |
| `tests/` | Tests of the measurement code and scripts |

## Ports

The subcircuit's pins are, in this order:

```
.subckt keeprail start rst_n done rbit
+ therm0 therm1 ... therm63
+ vdd_start vdd_eg vdd_line vdd_stop vdd_cap vss
```

`bench/keeprail_dut.inc` holds a complete instance with every therm pin.

| Port | Direction | Function |
|---|---|---|
| vdd_start, vdd_eg, vdd_line, vdd_stop, vdd_cap | supply | The monitored rail, one pin a block so that each can be metered. Join them in the integration. |
| vss | supply | Ground. |
| rst_n | input | Low forces idle, writes 0 into the cell, clears rbit and holds go and line_in low, so the line empties. |
| start | input | Rising edge starts a conversion. |
| done | output | High while therm holds a captured code. |
| rbit | output | Value read back in the last conversion. The next write stores its inverse. |
| therm[63:0] | output | Bit i is high when the start edge had passed tap i at capture. Held while done is high. |

## Conversion protocol

1. Hold rst_n low while the rail ramps and for at least 600 ns after the rail is up, so that the line flushes what power-up left in it.
2. Raise start at least 150 ns after rst_n has risen, and only while done is low. The event generator raises its internal ready 82 ns after rst_n at ss_cold, 0.6 V, and the start tree holds an earlier start until then.
3. done rises when therm has been captured. Take the code, which is the number of therm bits set.
4. Keep start high until the code has been taken, then lower it.
5. done falls only after start has fallen, the event generator has returned to idle and the start edge has left the line's tail, so the next conversion always starts on an empty line.

To recover a stalled conversion, hold rst_n low for at least 600 ns. start may stay high meanwhile, because the start tree holds go and line_in low while rst_n is low.

## Getting started

You need ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 or later and `signoff`, the project's sign-off command. A bare `make` lists the targets and runs nothing.

To install the Python packages and pass the tests of the measurement code and scripts (a few seconds):

```
make test
```

To run the whole circuit at the typical corner, converting at 0.6, 0.8, 0.9 and 1.2 V:

```
make demo
```

The demo runs the convert testbench through `signoff sim` on one core and takes 18 to 23 minutes. Every 30 s it prints the time so far and the step that the run has reached. At the end it prints a table of rail and code, with the conversion time and the energy where the testbench prints them, followed by signoff's verdict on each row. A figure that misses its limit is marked `missed` and does not stop the demo. The demo exits with 0 when the circuit converted at every rail, and with 1 when the run failed or gave no code at a rail. `python3 bench/demo.py --corner ff_hot` runs it at another corner of `signoff/keeprail.limits.toml`.

The demo leaves its results in `build/demo`:

| Path | Contains |
|---|---|
| `build/demo/demo.log` | Everything that `signoff sim` printed, and the demo's tables |
| `build/demo/spec/table.md` | Table of the rows that the convert testbench judges |
| `build/demo/spec/convert/tt/` | The deck (`run.sp`), the ngspice log (`run.log`), the waveforms (`convert.raw`) and the figures (`post.log`) |

Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`. `bash .ci/run` does what CI does: it installs its packages, regenerates the netlists and the transfer table, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending` and runs `make test`.

## Results

The figures below come from `.ci/run` on a clean clone of the 125-stage build of the present line, with the event generator's core drawn and extracted and everything else schematic, in ngspice 45 with the kit's PSP models. The present 130-stage line differs only past stage 122. `build/signoff/keeprail/spec/table.md` holds the full table of a run.

| Figure | Limit | Where | Value | Status |
|---|---|---|---|---|
| func errors (power-up, three conversions) | 0 | tt at 0.6, 0.8 and 1.32 V | 0 (codes 48, 35, 17) | met |
| func errors | 0 | ss_cold, ff_hot at their own rails | 0 | met |
| func errors | 0 | fs_hot, sf_cold | 3 each with 125 stages (too few free taps at the top); 0 at both with 130 stages (`signoff sim signoff/keeprail.toml func --corner fs_hot` and `--corner sf_cold`, code 59 of 64 at sf_cold) | met with 130 stages, outside a full CI run |
| Reset inside a conversion, start held high | 0 errors | tt, 0.8 V | 0 (code 35 before and after) | met |
| Code at 0.6 / 0.8 / 0.9 / 1.2 V | in rail order | tt | 48 / 35 / 29 / 19 | met |
| Order margin | at least 1 code | every corner | 4 (fs_hot) | met |
| Mean step 0.6 to 0.9 V | at most 30 mV | every corner | 20 mV (ff_hot, fs_hot) | met |
| Conversion at 0.6 V | at most 1000 ns | every corner | 403 ns (ss_cold) | met |
| Conversion at 1.2 V | at most 20 ns | every corner | 9.1 ns (ss_cold) | met |
| Energy at 1.2 V | at most 6 pJ | tt | 7.84 pJ | missed, pending |
| Idle current, 1.32 V, 85 C | at most 2 uA | ff_hot | 1.12 uA | met |
| Sigma before trim, 0.6 V | at most 45 mV | tt, 30 samples | 22.0 mV | met |
| Event generator alone, three conversions at 0.6 V | 0 errors | every corner, extracted core | 0; DRC 0, LVS matched, 1549 um2 | met (`signoff/eventgen.toml`) |
| Error after trim, 0.6 to 1.0 V | at most 60 mV | block sweeps | 135 mV (best of three lines, `model/line_study.py`) | unmet, pending (model not built) |
| Encoder, model agreement, flow | | | not built | pending |

### Code against rail

At tt and 25 C, with the extracted core (`convert` in the run above):

| Rail | 0.6 V | 0.8 V | 0.9 V | 1.2 V |
|---|---|---|---|---|
| Code | 48 | 35 | 29 | 19 |

## Other targets

| Target | Does |
|---|---|
| `make help` | Lists the targets, as a bare `make` does. |
| `make setup` | Installs the Python packages. |
| `make generate` | Rewrites the tap-plan netlists from `ip/gen_taps.py`. |
| `make table` | Rebuilds the five-corner transfer table in `build/model/transfer.csv` (`make table-commit` copies it to `model/transfer.csv`). |
| `make sweeps` | Runs the block sweeps behind the design notes (about 25 minutes, outside CI). |

## Documents

| Document | Covers |
|---|---|
| keeprail design notes (`doc/design_notes.rst`) | Sizing, sweep tables and every design failure with its cause and fix |
| keeprail design review (`doc/design_review.rst`) | The findings of the plan's review and the run that covers each |
