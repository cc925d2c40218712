# keeprail

keeprail is a reference-free supply monitor for IHP SG13G2. It turns the rail of an energy-harvesting sensor node (0.6 to 1.32 V, -40 to 85 C) into a thermometer code without a bandgap or a comparator. A start edge launches a self-timed 6T cell and an sg13_lv inverter line together. The cell's completion arrives after a bitline has discharged through its access and pull-down stack, and a bank of latches records how far the start edge has run down the line by then. The stack slows faster than the long-channel line as the rail falls, so the code falls as the rail rises. Every block runs from the monitored rail.

```
 rail (vdd) powers every block
 start -->[start tree]--go------->[event generator]--stop-->[stop tree]--clk[12]-->[capture bank]--therm[61]
 rst_n         |                   6T cell, precharge,            |                   ^
               |                   driver, SI control             | done              | tap[61]
               +--line_in-->[delay line: 180 stages, 61 taps]--tail+-------------------+
```

The transistor blocks are hand-written ngspice netlists in `ip/`. The tap plan (stages, tap positions and latch polarity) lives in `ip/gen_taps.py`, which writes `ip/delay_line.sp`, `ip/capture_bank.sp`, `ip/keeprail.sp` and `bench/keeprail_dut.inc`. The thermometer-to-binary encoder, the Python model and the event generator's layout are not built yet; `signoff/pending` lists them.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd_start, vdd_eg, vdd_line, vdd_stop, vdd_cap | supply | The monitored rail, one pin a block so that each can be metered. Join them in the integration. |
| vss | supply | Ground. |
| rst_n | input | Low forces idle, writes 0 into the cell, clears rbit and holds go and line_in low, so the line empties. Hold it low while the rail ramps and for at least 600 ns after the rail is up, so that the line flushes what power-up left in it. To recover a stalled conversion, hold it low for at least 600 ns; start may stay high. |
| start | input | Rising edge starts a conversion. Raise it only while done is low, keep it high until the code has been taken, then lower it. |
| done | output | Rises when therm is captured. Falls only after start has fallen, the event generator has returned to idle and the start edge has left the line's tail, so the next conversion always starts on an empty line. |
| rbit | output | Value read back in the last conversion. The next write stores its inverse. |
| therm[60:0] | output | Bit i is high when the start edge had passed tap i at capture. Held while done is high. |

## Results

All figures are from the schematic (the event generator is not drawn yet), with the kit's PSP models in ngspice 45. They come from `signoff run signoff/keeprail.toml` as run by `.ci/run` on a clean clone of this revision; `build/signoff/keeprail/spec/table.md` holds the full table of a run.

| Figure | Limit | Where | Value | Status |
|---|---|---|---|---|
| func errors (power-up, three conversions) | 0 | tt at 0.6, 0.8 and 1.32 V | 0 | met |
| func errors | 0 | tt, ff_hot, sf_cold, fs_hot at their own rails | 0 | met; ss_cold did not finish in the time limit, pending |
| Code at 0.6 / 0.8 / 0.9 / 1.2 V | in rail order | tt | 37 / 22 / 17 / 11 | met |
| Order margin | at least 1 code | tt, ff_hot, sf_cold, fs_hot | 2 (ff_hot, fs_hot) | met at four corners; ss_cold pending |
| Mean step 0.6 to 0.9 V | at most 30 mV | tt, ff_hot, sf_cold, fs_hot | 27.3 mV (ff_hot) | met at four corners; ss_cold pending |
| Conversion at 0.6 V | at most 1000 ns | tt, ff_hot, sf_cold, fs_hot | 150 ns (sf_cold) | met at four corners; ss_cold pending |
| Conversion at 1.2 V | at most 20 ns | tt, ff_hot, sf_cold, fs_hot | 6.8 ns (fs_hot) | met at four corners; ss_cold pending |
| Energy at 1.2 V | at most 6 pJ | tt | 7.11 pJ | missed, pending |
| Idle current, 1.32 V, 85 C | at most 2 uA | ff_hot | 1.58 uA (line 0.96 uA) | met |
| Sigma before trim, 0.6 V | at most 45 mV | tt, 30 samples | 6.3 mV | met |
| Error after trim, 0.6 to 1.0 V | at most 60 mV | model | not built | pending |
| Encoder, model agreement, flow | | | not built | pending |

## Getting started

You need ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`.

To install the Python packages and run the whole circuit at the typical corner, converting at 0.6, 0.8, 0.9 and 1.2 V and printing each rail and code:

```
make demo
```

To install the packages and pass the tests of the measurement code:

```
make test
```

`bash .ci/run` does what CI does: it installs its packages, regenerates the netlists and the transfer table, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending` and runs `make test`.

## Other targets

| Target | Does |
|---|---|
| `make generate` | Rewrites the tap-plan netlists from `ip/gen_taps.py`. |
| `make table` | Rebuilds the five-corner transfer table in `build/model/transfer.csv` (`make table-commit` copies it to `model/transfer.csv`). |
| `make sweeps` | Runs the block sweeps behind `doc/design_notes.rst` (about 25 minutes, outside CI). |

## Documents

- `doc/design_notes.rst`: sizing, sweep tables and every design failure with its cause and fix.
- `doc/design_review.rst`: the findings of the plan's review and the run that covers each.
