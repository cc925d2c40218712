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
                |                                |                   ^  |       |
                | line_in                        +--> rbit      last |  | run   | clk, clkb
                v                                                    |  v       | (8 pairs)
          +---------------------------------------------------------+     +--------------+
          | delay line: 130 stages, halt gate after stage 62        |     | capture bank |--> therm[63:0]
          +---------------------------------------------------------+     | (64 latches) |
              |tap0   |tap1   ...   |tap34     |tap35   ...   |tap63      |              |
              +-------+-------------+----------+--------------+---------->|              |
                                   tap[63:0]                              +--------------+
```
The start tree launches go and line_in together, once the event generator has signalled ready after reset. The event generator writes the cell, restores the bitlines and reads the cell back, and its stop marks the end of the read. The delay line has 130 stages and 64 taps. The taps sit at every stage from 27 to 72 except the halt stage 62 (tap0 to tap44), then at every third stage from 74 to 128 (tap45 to tap63). The stop tree turns stop into 8 clock pairs, each closing a group of 8 neighbouring latches, and raises done. Once the bank has closed it also lowers run, which parks the line's stage 63, so at 0.9 V and above the edge stops there instead of running the whole line. done waits for stage 62 (last) to rise and fall again. rst_n goes to the start tree, the event generator and the stop tree.

The code is the number of therm bits set, and it falls as the rail rises.

## Files

The transistor blocks are hand-written ngspice netlists. The tap plan (stages, tap positions and latch polarity) lives in `ip/gen_taps.py`, which writes the files marked as generated below. Every analog block is also drawn, each by a short KLayout script in `layout/` that places the kit's PCells one at a time, and each is signed off as a block (DRC, LVS, capacitance extraction and a row on the block alone) by its own configuration in `signoff/`. The thermometer-to-binary encoder is synthesisable SystemVerilog, placed and routed by the kit's OpenROAD flow, and the Python model turns block simulations into the code, its error after trim and its jitter.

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
| `layout/eg_control.py` | Layout of the event generator's control, written to `build/gds/eg_control.gds` (`--png` also writes `doc/eg_control_layout.png`) |
| `layout/start_tree.py`, `layout/delay_line.py`, `layout/stop_tree.py`, `layout/capture_bank.py` | Layouts of the other four blocks, written to `build/gds/BLOCK.gds` (`--png` also writes `doc/BLOCK_layout.png`) |
| `signoff/eventgen.toml`, `signoff/start_tree.toml`, `signoff/delay_line.toml`, `signoff/stop_tree.toml`, `signoff/capture_bank.toml` | Block sign-off configurations, each with its bench in `bench/BLOCK.sp` (the event generator's is `bench/eventgen.sp`) |
| `bench/*.sp` | Testbenches, with the instance and probes in `bench/keeprail_dut.inc` (generated) |
| `bench/post.py`, `bench/measure.py` | Figures that the testbenches print |
| `bench/idle.py` | Idle bench: runs `bench/idle.sp` and the encoder's leakage deck `bench/idle_encoder.sp` |
| `bench/demo.py` | Demo run behind `make demo` |
| `rtl/keeprail_encoder.sv` | Encoder: done synchroniser, therm register, bubble removal, count and trim |
| `bench/logic.py`, `bench/logic/` | Encoder testbenches in Icarus, with vectors from the transfer table |
| `flow/run.sh` | The kit's OpenROAD flow on the encoder, with its slack and routing figures |
| `flow/lowrail.py` | ngspice runs of the encoder's worst paths below the Liberty range |
| `flow/netlist.sh` | Encoder gate netlist as kit standard cells, for the encoder's leakage deck |
| `model/keeprail_model.py`, `model/decode.csv` | Model of the code from block simulations, and its typical decode (generated by `make decode`) |
| `model/block_runs.py` | The model's block simulations: decks of the event generator, a line segment with the stop tree, and the noise |
| `model/agree.py` | Model against the whole circuit at 0.8 V |
| `model/sweeps.py`, `model/transfer.csv` | Sweeps and the transfer table (generated by `make table`) |
| `bench/crossings.py` | Crossings run behind `make crossings` |
| `doc/plots.py` | Datasheet plots, from the model's runs |
| `signoff/` | Sign-off configurations, limits and the pending list |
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
2. Raise start at least 150 ns after rst_n has risen, and only while done is low. The event generator raises its internal ready at most 123 ns after rst_n (ss_cold, 0.6 V), and the start tree holds an earlier start until then.
3. done rises when therm has been captured. Take the code, which is the number of therm bits set.
4. Keep start high until the code has been taken, then lower it.
5. done falls only after start has fallen, the event generator has returned to idle and the start edge has left the line up to its halt gate, so the next conversion always starts on an empty line.

To recover a stalled conversion, hold rst_n low for at least 600 ns. start may stay high meanwhile, because the start tree holds go and line_in low while rst_n is low.

## Getting started

You need ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 or later and `signoff`, the project's sign-off command. The encoder's benches also need Icarus Verilog, Yosys, and OpenROAD with its flow under `$FLOW_HOME`. A bare `make` lists the targets and runs nothing.

To install the Python packages and pass the tests of the measurement code and scripts (a few seconds):

```
make test
```

To run the whole circuit at the typical corner, converting at 0.6, 0.8, 0.9 and 1.2 V:

```
make demo
```

The demo runs the convert testbench through `signoff sim` on one core, with every block extracted, and `make demo`, its setup and layout included, took 15 min 45 s on a fresh clone of 00deb16, with a release run of `signoff/keeprail.toml` sharing the machine; `make test` took 5 s there. Every 30 s it prints the time so far and the step that the run has reached. At the end it prints a table of rail and code, with the conversion time and the energy where the testbench prints them, followed by signoff's verdict on each row. A figure that misses its limit is marked `missed` and does not stop the demo. The demo exits with 0 when the circuit converted at every rail, and with 1 when the run failed or gave no code at a rail. `python3 bench/demo.py --corner ff_hot` runs it at another corner of `signoff/keeprail.limits.toml`.

The demo leaves its results in `build/demo`:

| Path | Contains |
|---|---|
| `build/demo/demo.log` | Everything that `signoff sim` printed, and the demo's tables |
| `build/demo/spec/table.md` | Table of the rows that the convert testbench judges |
| `build/demo/spec/convert/tt/` | The deck (`run.sp`), the ngspice log (`run.log`), the waveforms (`convert.raw`) and the figures (`post.log`) |

Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`. `bash .ci/run` does what CI does: it installs its packages, regenerates the netlists, draws every block, builds the transfer table and the encoder's gate netlist, runs `signoff run` on `signoff/keeprail.toml` and, in the background, on the five block configurations (`eventgen`, `start_tree`, `delay_line`, `stop_tree` and `capture_bank`), prints `signoff/pending` and runs `make test`. The two crossings configurations are run by `make crossings` alone.

## Results

The datasheet (`doc/datasheet.rst`) gives every figure with the run that made it. The summary below comes from the clean-clone `bash .ci/run` of revision 00deb16 (48 minutes, empty HOME), with all six parts (event generator core and control, start tree, line, stop tree and capture bank) drawn and extracted, in ngspice 45 with the kit's PSP models. `build/signoff/keeprail/spec/table.md` holds the full table after `bash .ci/run`.

| Figure | Limit | Where | Value | Status |
|---|---|---|---|---|
| func errors (power-up, three conversions) | 0 | tt at 0.6, 0.8 and 1.32 V, every corner at its own rail | 0 | met |
| Reset inside a conversion, start held high | 0 errors | tt, 0.8 V | 0 | met |
| Code at 0.6 / 0.8 / 0.9 / 1.2 V | in rail order | tt | 50 / 35 / 31 / 21 | met |
| Order margin | at least 1 code | every corner | 3 (ss_cold) | met |
| Mean step 0.6 to 0.9 V | at most 30 mV | every corner | 20.0 mV (fs_hot) | met |
| Conversion at 0.6 V | at most 1000 ns | every corner | 466 ns (ss_cold) | met |
| Conversion at 1.2 V | at most 20 ns | every corner | 10.4 ns (ss_cold) | met |
| Energy at 1.2 V | at most 6 pJ | tt | 5.69 pJ (5.68 to 5.77 pJ over the corners) | met |
| Leaf skew and clk-clkb gap, 1.32 V | at most 0.3 stage | fs_hot and ff_hot | 0.064 and 0.155 stage | met |
| Idle current, 1.32 V, 85 C | at most 2 uA | ff_hot | 1.23 uA (encoder leakage 8.85 uA beside it, from its own deck) | met |
| Sigma before trim, 0.6 V | at most 45 mV | tt, 30 samples | 15.7 mV | met |
| Blocks alone (`signoff/BLOCK.toml`) | DRC 0, LVS matched, each block's rows | event generator, start tree, line, stop tree, capture bank | SIGNOFF PASS for all five, with the line's and the event generator's planted faults caught | met |
| Code reversals, 0.6 to 1.32 V | 0 | model, every corner, -40, 25 and 85 C | 0 | met |
| Model's data skew of t_eg, 0.6 to 1.32 V | at most 2 % | model, tt, 25 C, no mismatch | 0.26 % | met |
| Error after trim, 0.6 to 1.0 V | at most 60 mV | model, every corner, -40, 25 and 85 C | 105 mV (ss_cold, 85 C); 13 mV at tt, 25 C | missed, out of reach, pending |
| Model against the circuit at 0.8 V | at most 2 codes | every corner | 2 (ss_cold, ff_hot, fs_hot) | met |
| Encoder testbench and reset test | 0 errors, 0 unknown outputs | Icarus | 0 and 0 | met |
| Encoder routing, slack at slow and fast Liberty, 5 % derate | 0, at least 0 ns | OpenROAD flow | 0, 0.36 ns, 0.099 ns (`bash flow/run.sh`) | met |

### Code against rail

At tt and 25 C, every part extracted (the clean-clone `bash .ci/run` of 00deb16, convert at tt):

| Rail | 0.6 V | 0.8 V | 0.9 V | 1.2 V |
|---|---|---|---|---|
| Code | 50 | 35 | 31 | 21 |

The encoder's code adds the trim to this count. Its clock at 50 MHz is timed from 1.08 V up; below that, the datasheet gives the highest clock at each rail.

## Other targets

| Target | Does |
|---|---|
| `make help` | Lists the targets, as a bare `make` does. |
| `make setup` | Installs the Python packages. |
| `make generate` | Rewrites the tap-plan netlists from `ip/gen_taps.py`. |
| `make table` | Rebuilds the five-corner transfer table in `build/model/transfer.csv` (`make table-commit` copies it to `model/transfer.csv`). |
| `make sweeps` | Runs the block sweeps behind the design notes (about 25 minutes, outside CI). |
| `make crossings` | Runs each block's shortest testbench at the crossings (about 40 minutes on 4 cores, outside CI). |
| `make decode` | Rebuilds the model's typical decode, `model/decode.csv` (about 2 minutes on 8 cores). |
| `make plots` | Runs the model at every corner and temperature and draws the datasheet's plots (about 20 minutes on 8 cores). |

## Documents

| Document | Covers |
|---|---|
| keeprail datasheet (`doc/datasheet.rst`) | Pins, protocol, encoder clock against the rail, code against rail, error after trim and every other figure |
| keeprail design notes (`doc/design_notes.rst`) | Sizing, sweep tables and every design failure with its cause and fix |
| keeprail design review (`doc/design_review.rst`) | The findings of the plan's review and the run that covers each |
