"""keeprail model's block simulations: decks of the event generator, a line stage and the noise, run in ngspice"""
import math
import os
import pathlib
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
import dataclasses
from dataclasses import dataclass

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "ip"))

import sweeps  # noqa: E402
from gen_taps import LEAVES, leaf_of, tap_positions  # noqa: E402

TAPS = tuple(tap_positions())

# A maximum step of t_eg / 50 keeps t_eg within 0.2 % of a run at t_eg / 300
# (tt, 0.8 V) and takes about a quarter less time. At t_eg / 20 the 0.6 V run
# stopped with a time step too small.
EG_STEPS = 50

PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELL = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
NEEDED_CELLS = ("eg_core", "eg_control", "start_tree", "delay_line", "stop_tree", "capture_bank")

# The decks build short lines from the blocks' own stages and latches. A
# drawn block comes extracted and flat, without them, so they are taken
# from the schematics, with the wire loads that the extraction shows.
IP = ROOT / "ip"
LEAF_SOURCES = (IP / "delay_line.sp", IP / "capture_bank.sp", IP / "gates.sp")
LEAF_CELLS = ("line_stage", "line_gate", "capture_latch", "capture_latch_inv", "kr_inv", "kr_inv4", "kr_nand2",
              "kr_nor2")
TAP_WIRE = sweeps.TAP_WIRE

LINE_STEPS = 4
LINE_STAGES = 12
# the halt gate is odd in the line, so its output falls with the start edge
GATE_STAGE = 7
TIMED_STAGES = range(4, 11)
SLOPE_STAGES = range(5, 9)
SLOPE_LEVELS = (0.45, 0.55)
TRIES = 3
EG_PARTS = 6
LINE_PARTS = 2
SHUNT = "1e12"
NOISE_POINTS = 20
NOISE_BAND = (1e3, 1e12)


class ModelError(Exception):
    pass


class RetryError(ModelError):
    """A point whose window was too short; it is run again with longer waits."""


# read the run settings

@dataclass(frozen=True)
class Setting:
    corner: str
    process: str
    vdd: float
    temp: float
    header: pathlib.Path
    netlist: pathlib.Path
    folder: pathlib.Path
    cells: pathlib.Path = None
    wires: tuple = ()


def leaf_cells(netlist_text):
    """The schematics' leaf subcircuits that the netlist lacks, for the model's short lines."""
    defined = set(sweeps.subckts(netlist_text))
    sources = {}
    for path in LEAF_SOURCES:
        sources.update(sweeps.subckts(path.read_text()))
    missing = [cell for cell in LEAF_CELLS if cell not in defined]
    absent = [cell for cell in missing if cell not in sources]
    if absent:
        raise ModelError(f"{', '.join(absent)} found neither in the netlist nor in the schematics")
    return "".join("\n".join(sources[cell]) + "\n" for cell in missing)


def setting_from_env(env=os.environ):
    names = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
             "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not env.get(name)]
    if missing:
        raise ModelError(f"{', '.join(missing)} not set; run the model through signoff")
    try:
        vdd, temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])
    except ValueError:
        raise ModelError(f"SIGNOFF_VDD {env['SIGNOFF_VDD']!r} or SIGNOFF_TEMP {env['SIGNOFF_TEMP']!r} "
                         "is not a number")
    if env["SIGNOFF_PROCESS"] not in sweeps.THRESHOLD_GUESS:
        raise ModelError(f"unknown process {env['SIGNOFF_PROCESS']!r}")
    setting = Setting(env["SIGNOFF_CORNER"], env["SIGNOFF_PROCESS"], vdd, temp,
                      pathlib.Path(env["SIGNOFF_HEADER"]), pathlib.Path(env["SIGNOFF_NETLIST"]),
                      pathlib.Path(env["SIGNOFF_DIR"]))
    for path in (setting.header, setting.netlist):
        if not path.is_file():
            raise ModelError(f"{path}: no such file")
    text = setting.netlist.read_text()
    defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I))
    absent = [cell for cell in NEEDED_CELLS if cell not in defined]
    if absent:
        raise ModelError(f"{setting.netlist} lacks {', '.join(absent)}; the bench's cell list must name "
                         "eg_core, eg_control, start_tree, delay_line, stop_tree and capture_bank")

    # take the leaf cells and the drawn wire loads
    setting.folder.mkdir(parents=True, exist_ok=True)
    cells = setting.folder / "leaf_cells.sp"
    cells.write_text("* leaf cells taken from the schematics for the model's short lines\n" + leaf_cells(text))
    wires = sweeps.wire_loads(text)
    print("model: extracted wire on a tapped node {:.3g} fF, an untapped node {:.3g} fF, "
          "leaf 0 clk {:.3g} fF and clkb {:.3g} fF".format(*(w * 1e15 for w in wires)), flush=True)
    return dataclasses.replace(setting, cells=cells, wires=wires)


@dataclass(frozen=True)
class Point:
    """A rail and temperature; each retry lengthens the windows, shortens the steps or shunts the nodes."""
    rail: float
    temp: float
    scale: int = 1
    fine: int = 1
    shunt: bool = False

    @property
    def stretch(self):
        return 4 ** (self.scale - 1)

    @property
    def split(self):
        return 4 ** (self.fine - 1)

    @property
    def key(self):
        return (self.rail, self.temp)

    def tag(self):
        return f"{self.rail:.2f} V {self.temp:g} C"


def guess(setting, point):
    corner = sweeps.Corner(setting.corner, setting.process, point.temp, "typ", "typ")
    return sweeps.guess_t_eg(corner, point.rail)


# Since the precharge and write devices were halved, sweeps.guess_t_eg reads
# up to 1.6 times short at ss and at -40 C. The factor below was fitted to
# ln(t_eg / guess) over the clean-clone CI run of d14fa2c on the drawn blocks
# (5 corners at -40, 25 and 85 C, 37 rails each, the slower read of each),
# and holds every one of those 555 points within -24 % and +18 %.
EG_FIT = {"base": 0.048, "temp": -3.71e-3, "temp2": 5.74e-6, "ss": 0.144, "rail": -0.236, "rail_temp": -3.25e-3}
EG_FIT_RAIL = 0.96
EG_HEADROOM = 1.1


def eg_correction(process, temp, rail):
    """t_eg over the guess, as fitted to the CI run."""
    heat = temp - 25
    over = rail - EG_FIT_RAIL
    return math.exp(EG_FIT["base"] + EG_FIT["temp"] * heat + EG_FIT["temp2"] * heat ** 2
                    + EG_FIT["ss"] * (process == "ss") + (EG_FIT["rail"] + EG_FIT["rail_temp"] * heat) * over)


def eg_guess(setting, point):
    """The event generator's wait: the corrected guess with a tenth in hand.

    The headroom puts the end of the slowest first conversion of the CI run
    at about 0.8 of its window.
    """
    return guess(setting, point) * eg_correction(setting.process, point.temp, point.rail) * EG_HEADROOM


def guess_count(rail):
    """Rough stages passed in t_eg, near the typical transfer, only to size the line's run."""
    return 18 * math.exp(2.1 * (1.32 - rail))


def spice_time(seconds):
    return f"{seconds * 1e9:.6g}n"


def deck_head(title, setting):
    return (f"* {title}, {setting.corner}\n"
            f".include {setting.header}\n"
            f".include {setting.netlist}\n"
            + (f".include {setting.cells}\n" if setting.cells else "")
            + f".include {STDCELL}\n"
            "* Start the operating point at gmin stepping. The first plain Newton solve\n"
            "* ends in NaN at a few corners and rails.\n"
            ".option noopiter\n")


def in_order(points):
    """Points with a shunt go last, so that the option cannot reach a point without one."""
    return sorted(points, key=lambda point: point.shunt)


def section(kind, point, body):
    """One point of a batched deck: set the rail and temperature, reload, run.

    A point whose operating point failed runs again with every node shunted
    to ground through 1 Tohm, which takes about 1 pA from a node. A node that
    is only a capacitor plate, as on a layout with an open capacitor, has no
    DC path otherwise.
    """
    return (f"echo begin {kind} {point.rail:.2f} {point.temp:g}\n"
            + f"alterparam vdd={point.rail:.4f}\n"
            + "".join(f"alterparam {name}={value}\n" for name, value in body.get("params", {}).items())
            + "reset\n"
            + f"option temp={point.temp:g}\n"
            + (f"option rshunt={SHUNT}\n" if point.shunt else "")
            + f"echo point {kind} {point.rail:.2f} {point.temp:g}\n"
            + body["run"]
            + body["measures"])


# build the event generator deck

# signoff's netlist holds the core and the control
eventgen_wrapper = sweeps.eventgen_wrapper


def eg_times(setting, point):
    """Reset, then two start pulses; the first conversion reads 1 and the second reads 0."""
    wait = eg_guess(setting, point) * point.stretch
    on1 = 6e-9
    off1 = on1 + 2.0 * wait
    on2 = off1 + 0.6 * wait
    off2 = on2 + 2.0 * wait
    return {"t_on1": on1, "t_off1": off1, "t_on2": on2, "t_off2": off2, "t_read_back": off2 - 0.25 * wait}


def eg_deck(setting, points):
    times = eg_times(setting, points[0])
    lines = [deck_head("keeprail model, event generator", setting), eventgen_wrapper(), "\n"]
    lines.append("".join(f".param {name}={value:.6g}\n" for name, value in times.items() if name.startswith("t_o")))
    lines.append(
        "vsup sup 0 {vdd}\n"
        "rsup sup vdd 10\n"
        "cdec vdd 0 100p\n"
        "vrst rst_src 0 pwl(0 0 3n 0 3.2n {vdd})\n"
        "xbrst rst_n rst_src vdd 0 sg13g2_buf_1\n"
        "vst start_src 0 pwl(0 0 {t_on1} 0 {t_on1+2e-10} {vdd} {t_off1} {vdd} {t_off1+2e-10} 0\n"
        "+ {t_on2} 0 {t_on2+2e-10} {vdd} {t_off2} {vdd} {t_off2+2e-10} 0)\n"
        "xbst start start_src vdd 0 sg13g2_buf_1\n"
        "\n"
        "* start tree, event generator and their loads\n"
        "xstart start rst_n ready go line_in vdd 0 start_tree\n"
        "xeg go rst_n stop rbit ready vdd 0 eventgen\n"
        "xline1 line_in line1 vdd 0 line_stage\n"
        "xline2 line1 line2 vdd 0 line_stage\n"
        "cwgo go 0 12f\n"
        "cwln line_in 0 12f\n"
        "cwrdy ready 0 10f\n"
        "xlrbit rbit_load rbit vdd 0 sg13g2_inv_1\n"
        "cwrbit rbit 0 10f\n"
        "* stop drives the stop tree's root gate and its capture gate\n"
        "xlstop stop 0 stop_load vdd 0 kr_nor2\n"
        "xlcapt stop 0 capt_load vdd 0 kr_nand2\n"
        "\n"
        ".save v(go) v(line_in) v(stop) v(rbit) v(ready) v(xeg.wl)\n"
        ".control\n"
        "set num_threads=1\n")
    for point in in_order(points):
        times = eg_times(setting, point)
        half = f"{point.rail / 2:.6g}"
        # Keep the step on the uncorrected guess. On the corrected one, 0.60 V at
        # ss_cold, -40 C stopped with a time step too small.
        step = guess(setting, point) * point.stretch / EG_STEPS / point.split
        run = f"tran {spice_time(step)} {spice_time(times['t_off2'])}\n"
        measures = (
            f"meas tran ready1 when v(ready)={half} rise=1\n"
            + "".join(
                f"meas tran go{n} when v(go)={half} rise={n}\n"
                f"meas tran in{n} when v(line_in)={half} rise={n}\n"
                f"meas tran stop{n} when v(stop)={half} rise={n}\n"
                f"meas tran read{n} when v(xeg.wl)={half} rise=2 td=$&go{n}\n"
                for n in (1, 2))
            + f"meas tran stopfall1 when v(stop)={half} fall=1\n"
            + f"meas tran rbit1 find v(rbit) at={spice_time(times['t_off1'])}\n"
            + f"meas tran rbit2 find v(rbit) at={spice_time(times['t_read_back'])}\n")
        params = {name: f"{value:.6g}" for name, value in times.items() if name.startswith("t_o")}
        lines.append(section("eg", point, {"params": params, "run": run, "measures": measures}))
    lines.append(".endc\n.end\n")
    return "".join(lines)


EG_MEASURES = ("ready1", "go1", "in1", "stop1", "read1", "go2", "in2", "stop2", "read2", "stopfall1",
               "rbit1", "rbit2")


def eg_point(values, failed, setting, point):
    """t_eg = t_stop_rise - t_go_rise and the start tree's launch skew, for each data state."""
    where = f"event generator {point.tag()}"
    times = eg_times(setting, point)
    for name in ("ready1", "go1", "stop1", "stopfall1", "go2", "stop2"):
        if name in failed or name not in values:
            raise RetryError(f"{where}: {name} missing, the conversion did not finish inside its window")
    (ready1, go1, in1, stop1, read1, go2, in2, stop2, read2, stopfall1, rbit1, rbit2) = sweeps.require(
        values, failed, EG_MEASURES, where)
    # rbit is read at the end of each window, so the read must end a quarter of a wait before it
    settle = 0.25 * eg_guess(setting, point) * point.stretch
    if not ready1 < go1 < stop1 < times["t_off1"] - settle:
        raise RetryError(f"{where}: the first conversion did not finish inside its start pulse")
    if not stop1 < stopfall1 < go2 < stop2 < times["t_read_back"] - settle:
        raise RetryError(f"{where}: the return or the second conversion did not finish in time")
    if not (go1 < read1 < stop1 and go2 < read2 < stop2):
        raise ModelError(f"{where}: the read's word-line rise is not inside its conversion")
    if rbit1 < 0.8 * point.rail or rbit2 > 0.2 * point.rail:
        raise ModelError(f"{where}: rbit reads {rbit1:.3f} V and {rbit2:.3f} V, not 1 then 0")
    return {
        "t_eg": {1: stop1 - go1, 0: stop2 - go2},
        "t_launch": {1: go1 - in1, 0: go2 - in2},
        "t_read": {1: stop1 - read1, 0: stop2 - read2},
    }


# build the line stage deck

def leaf_latches(leaf=0):
    """Latch cells on one stop-tree leaf, as the capture bank deals them."""
    return [("capture_latch_inv" if position % 2 else "capture_latch")
            for index, position in enumerate(TAPS) if leaf_of(index, len(TAPS)) == leaf]


def line_deck(setting, points):
    tapped, untapped_wire, clk_wire, clkb_wire = setting.wires or (0.0, 0.0, 0.0, 0.0)
    tap_wire = TAP_WIRE + tapped
    lines = [deck_head("keeprail model, line stage and stop tree", setting), "\n"]
    lines.append(
        "vsup sup 0 {vdd}\n"
        "rsup sup vdd 10\n"
        "cdec vdd 0 100p\n"
        "vin step 0 pwl(0 0 1n 0 1.1n {vdd})\n"
        "xdrive s0 step vdd 0 sg13g2_buf_1\n"
        "\n")

    # add a chain of tapped stages
    lines.append("* tapped stages, each with its latch and tap wire\n")
    for k in range(1, LINE_STAGES + 1):
        latch = "capture_latch_inv" if k % 2 else "capture_latch"
        lines.append(f"xt{k} {'s0' if k == 1 else f't{k - 1}'} t{k} vdd 0 line_stage\n")
        lines.append(f"xc{k} t{k} 0 vdd q{k} vdd 0 {latch}\n")
        lines.append(f"cw{k} t{k} 0 {tap_wire:.4g}\n")

    # add a chain of untapped stages
    lines.append("* untapped stages\n")
    for k in range(1, LINE_STAGES + 1):
        lines.append(f"xu{k} {'s0' if k == 1 else f'u{k - 1}'} u{k} vdd 0 line_stage\n")
        if untapped_wire:
            lines.append(f"cuw{k} u{k} 0 {untapped_wire:.4g}\n")

    # add a short tapped chain with the halt gate, held open, as its last odd stage
    lines.append("* tapped stages with the halt gate open\n")
    for k in range(1, GATE_STAGE + 2):
        latch = "capture_latch_inv" if k % 2 else "capture_latch"
        source = "s0" if k == 1 else f"g{k - 1}"
        if k == GATE_STAGE:
            lines.append(f"xg{k} {source} vdd g{k} vdd 0 line_gate\n")
        else:
            lines.append(f"xg{k} {source} g{k} vdd 0 line_stage\n")
        lines.append(f"xgc{k} g{k} 0 vdd gq{k} vdd 0 {latch}\n")
        lines.append(f"cgw{k} g{k} 0 {tap_wire:.4g}\n")

    # add the stop tree with leaf 0 loaded
    clocks = " ".join(f"clk{i} clkb{i}" for i in range(LEAVES))
    lines.append("* stop tree driven like the controller's output, leaf 0 with its own latches\n"
                 "xsd1 step stop_n vdd 0 kr_inv\n"
                 "xsd2 stop_n stop vdd 0 kr_inv4\n"
                 f"xstop stop 0 vdd run done {clocks} vdd 0 stop_tree\n"
                 "xldone done_load done vdd 0 sg13g2_inv_1\n"
                 "cwdone done 0 10f\n")
    for n, cell in enumerate(leaf_latches()):
        lines.append(f"xleaf{n} 0 clk0 clkb0 leaf_q{n} vdd 0 {cell}\n")
    if clk_wire or clkb_wire:
        lines.append(f"cclk clk0 0 {max(clk_wire, 1e-18):.4g}\ncclkb clkb0 0 {max(clkb_wire, 1e-18):.4g}\n")
    lines.append("\n.save " + " ".join(f"v(t{k}) v(u{k})" for k in range(1, LINE_STAGES + 1))
                 + f" v(g{GATE_STAGE - 1}) v(g{GATE_STAGE}) v(stop) v(clk0)\n")
    lines.append(".control\nset num_threads=1\n")
    for point in in_order(points):
        stage = guess(setting, point) / guess_count(point.rail) * point.stretch
        half = f"{point.rail / 2:.6g}"
        run = (f"tran {spice_time(stage / LINE_STEPS / point.split)} "
               f"{spice_time(1.1e-9 + 2 * LINE_STAGES * stage)}\n")
        # A measure named like a node replaces that node's vector, so these take a prefix.
        measures = "".join(f"meas tran edge_{chain}{k} when v({chain}{k})={half} cross=1\n"
                           for chain in "tu" for k in TIMED_STAGES)
        measures += "".join(f"meas tran edge_g{k} when v(g{k})={half} cross=1\n"
                            for k in (GATE_STAGE - 1, GATE_STAGE))
        # ngspice's meas has no deriv in control mode, so the slope is taken over 45 to 55 %
        measures += "".join(f"meas tran {edge}{k} when v(t{k})={point.rail * level:.6g} cross=1\n"
                            for k in SLOPE_STAGES for edge, level in (("low", SLOPE_LEVELS[0]),
                                                                       ("high", SLOPE_LEVELS[1])))
        measures += (f"meas tran stop_rise when v(stop)={half} rise=1\n"
                     f"meas tran clk_rise when v(clk0)={half} rise=1\n")
        lines.append(section("line", point, {"run": run, "measures": measures}))
    lines.append(".endc\n.end\n")
    return "".join(lines)


LINE_MEASURES = tuple(f"edge_{chain}{k}" for chain in "tu" for k in TIMED_STAGES) + tuple(
    f"{edge}{k}" for k in SLOPE_STAGES for edge in ("low", "high")) + ("stop_rise", "clk_rise") + tuple(
    f"edge_g{k}" for k in (GATE_STAGE - 1, GATE_STAGE))


def line_point(values, failed, point):
    """Stage delays by load and output edge, the tapped output's slope and t_stop = t_clk - t_stop_rise."""
    where = f"line stage {point.tag()}"
    for name in (f"edge_t{TIMED_STAGES[-1]}", f"edge_u{TIMED_STAGES[-1]}", "clk_rise"):
        if name in failed or name not in values:
            raise RetryError(f"{where}: {name} missing, the edge did not pass inside the run")
    measured = dict(zip(LINE_MEASURES, sweeps.require(values, failed, LINE_MEASURES, where)))
    result = {}
    for chain, name in (("t", "tapped"), ("u", "untapped")):
        times = np.array([measured[f"edge_{chain}{k}"] for k in TIMED_STAGES])
        if not np.all(times[2:] > times[:-2]):
            raise ModelError(f"{where}: the {name} chain switched out of order")
        delays = dict(zip(list(TIMED_STAGES)[1:], np.diff(times)))
        # The edge rises into stage 1, so odd stages drive a falling output.
        result[f"{name}_fall"] = float(np.mean([d for k, d in delays.items() if k % 2]))
        result[f"{name}_rise"] = float(np.mean([d for k, d in delays.items() if not k % 2]))
    result["gate_fall"] = measured[f"edge_g{GATE_STAGE}"] - measured[f"edge_g{GATE_STAGE - 1}"]
    if min(result.values()) <= 0:
        raise ModelError(f"{where}: a stage delay is not positive")
    swing = (SLOPE_LEVELS[1] - SLOPE_LEVELS[0]) * point.rail
    spans = [abs(measured[f"high{k}"] - measured[f"low{k}"]) for k in SLOPE_STAGES]
    if min(spans) <= 0:
        raise ModelError(f"{where}: a tapped stage's output has no slope at half rail")
    result["slope"] = float(np.mean([swing / span for span in spans]))
    result["t_stop"] = measured["clk_rise"] - measured["stop_rise"]
    if not result["t_stop"] > 0:
        raise ModelError(f"{where}: clk0 rose before stop")
    return result


# build the noise deck

def noise_deck(setting, points):
    """One tapped line stage at its switching point, and the read stack with the bitline held at half rail.

    KLU breaks .noise, so this deck selects the Sparse 1.3 solver after the header's options.
    """
    lines = [deck_head("keeprail model, noise of a line stage and the read", setting),
             ".option sparse\n\n"]
    lines.append(
        "vsup vdd 0 {vdd}\n"
        "\n"
        "* line stage under test, loaded as a tapped stage\n"
        "vstage a 0 dc 0 ac 1\n"
        "xn a y vdd 0 line_stage\n"
        "xnc y 0 vdd nq vdd 0 capture_latch_inv\n"
        "cnw y 0 1f\n"
        "xnext y y2 vdd 0 line_stage\n"
        "xnext2 y2 y3 vdd 0 line_stage\n"
        "\n"
        "* read: precharge and write off, word line on, q low so bl discharges\n"
        "vpre pre_n 0 {vdd}\n"
        "vwl wl 0 {vdd}\n"
        "vwen wen 0 0\n"
        "vwenb wen_n 0 {vdd}\n"
        "vdat dat 0 0\n"
        "vdatb datb 0 {vdd}\n"
        "xcore pre_n wl wen wen_n dat datb hold0 hold1 rs_n bli blbi vdd 0 eg_core\n"
        "* qb is held at the rail, where it sits while the read begins; at DC the weak\n"
        "* pull-up alone cannot hold it against q, which rises with bl held at half rail\n"
        "vqb xcore.qb 0 {vdd}\n"
        "vhold xcore.bl 0 dc {vdd/2} ac 1\n"
        "hsense read_current 0 vhold 1\n"
        "\n"
        ".control\n"
        "set num_threads=1\n")
    for point in in_order(points):
        half = point.rail / 2
        spectrum = spectrum_name(point)
        # A stage's gain near -40 C reaches about 100, so a coarse sweep finds the
        # switching point and a 50 uV sweep around it places it.
        run = (f"dc vstage 0 {point.rail:.4f} 0.005\n"
               f"meas dc trip when v(y)={half:.6g} cross=1\n"
               "let trip_low = trip - 0.008\n"
               "let trip_high = trip + 0.008\n"
               "dc vstage $&trip_low $&trip_high 0.00005\n"
               f"meas dc trip_fine when v(y)={half:.6g} cross=1\n"
               "alter vstage dc = $&trip_fine\n"
               "op\n"
               "let op_output = v(y)\n"
               "let op_current = -i(vhold)\n"
               "print op_output op_current\n"
               f"noise v(y) vstage dec {NOISE_POINTS} {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}\n"
               "let stage_noise = onoise_total\n"
               "print stage_noise\n"
               f"noise v(read_current) vhold dec {NOISE_POINTS} {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}\n"
               "* the spectrum lies in the plot made just before the totals\n"
               "setplot previous\n"
               f"wrdata {spectrum} onoise_spectrum\n")
        measures = ""
        lines.append(section("noise", point, {"run": run, "measures": measures}))
    lines.append(".endc\n.end\n")
    return "".join(lines)


def spectrum_name(point):
    return f"read_noise_{point.rail:.2f}_{point.temp:g}.txt"


def read_spectrum(path):
    """Frequency and density columns that wrdata wrote."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: cannot read the noise spectrum ({error})")
    if table.shape[1] < 2 or table.shape[0] < 10:
        raise ModelError(f"{path}: too few points in the noise spectrum")
    frequency, density = table[:, 0], table[:, 1]
    if not (np.all(np.isfinite(table[:, :2])) and np.all(np.diff(frequency) > 0) and np.all(density > 0)):
        raise ModelError(f"{path}: the noise spectrum is not finite, positive and rising in frequency")
    return frequency, density


def noise_point(values, failed, point, folder, log_text):
    where = f"noise {point.tag()}"
    if "Using KLU" in log_text or "Using SPARSE 1.3" not in log_text:
        raise ModelError(f"{where}: the noise deck did not run on the Sparse 1.3 solver")
    (stage_noise, output, current) = sweeps.require(values, failed, ("stage_noise", "op_output", "op_current"), where)
    # Near -40 C the following stage's gate current gives the output two DC
    # solutions close to the trip, and the noise run's operating point may take
    # either, so any point inside the transition is accepted.
    if not 0.25 < output / point.rail < 0.75:
        raise ModelError(f"{where}: the stage sat at {output:.3f} V, outside its transition")
    if not current > 0:
        raise ModelError(f"{where}: the read stack draws {current:.3g} A from the held bitline")
    spectrum = read_spectrum(folder / spectrum_name(point))
    return {"stage_noise": stage_noise, "read_current": current, "read_spectrum": spectrum}


# run the batched decks

MARK_LINE = re.compile(r"^(begin|point) (eg|line|noise) (\d+\.\d\d) (-?[\d.]+)$")
TEMP_LINE = re.compile(r"Doing analysis at TEMP = (-?[\d.]+)")


def split_log(text, kind):
    """Log text of each point from its point line to the next begin line, keyed by (rail, temp).

    The lines between a begin and its point line are the reload's, and go
    with the reload text so that their errors are still seen.
    """
    pieces = {}
    reload = []
    current = None
    for line in text.splitlines():
        hit = MARK_LINE.match(line.strip())
        if hit:
            if hit.group(2) != kind:
                raise ModelError(f"{kind} log holds a {hit.group(2)} point")
            key = (float(hit.group(3)), float(hit.group(4)))
            if hit.group(1) == "begin":
                current = None
                reload = []
                continue
            if key in pieces:
                raise ModelError(f"{kind} log holds {key[0]:.2f} V {key[1]:g} C twice")
            pieces[key] = ["\n".join(reload), []]
            current = key
            continue
        if current is None:
            reload.append(line)
        else:
            pieces[current][1].append(line)
    return {key: (reload_text, "\n".join(lines)) for key, (reload_text, lines) in pieces.items()}


# at most this many of the model's ngspice runs at a time, set by open_gate
gate = threading.BoundedSemaphore(1)


def open_gate():
    """Let as many ngspice runs through at once as the cores that other runs leave idle.

    Under signoff run, the other benches' runs already fill the cores, and
    parallel parts would only starve them, so the parts then run one after
    another. The decks are the same either way.
    """
    global gate
    cores = os.cpu_count() or 1
    load = os.getloadavg()[0]
    width = max(1, min(cores, round(cores - load)))
    gate = threading.BoundedSemaphore(width)
    print(f"ngspice runs: {width} at a time ({cores} cores, load {load:.1f})", flush=True)
    return width


def run_ngspice(folder, name, deck):
    """Run one deck in its folder and return its log text, exit status and seconds.

    Both streams are line-buffered, because ngspice writes its errors to
    stderr unbuffered and its echo lines to a buffered stdout, and a log
    file would otherwise hold an error ahead of the point that raised it.
    """
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    with gate, open(folder / f"{name}.log", "w") as log:
        start = time.monotonic()
        try:
            done = subprocess.run(["stdbuf", "-oL", "-eL", "ngspice", "-b", path.name], cwd=folder,
                                  stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise ModelError("stdbuf or ngspice not found")
        if done.returncode == 127:
            raise ModelError("ngspice not found")
        spent = time.monotonic() - start
    text = (folder / f"{name}.log").read_text(errors="replace")
    return text, done.returncode, spent


OP_FAILED = ("transient op failed", "operating point could not be simulated")


def next_try(point, errors):
    """The point to run again after ngspice errors, or None when they are not a known failure."""
    lowered = [error.lower() for error in errors]
    if any(mark in error for error in lowered for mark in OP_FAILED):
        return None if point.shunt else Point(point.rail, point.temp, point.scale, point.fine, True)
    if any("timestep too small" in error for error in lowered):
        return Point(point.rail, point.temp, point.scale, point.fine + 1, point.shunt)
    return None


def run_part(kind, folder, points, deck_of, point_of, last):
    """Run one batched deck and sort its points into results and points to run again."""
    text, status, spent = run_ngspice(folder, kind, deck_of(points))
    where = f"{folder / kind}.log"
    if status not in (0, 1):
        raise ModelError(f"{where}: ngspice exit status {status}")
    pieces = split_log(text, kind)
    results, retry = {}, []
    for point in points:
        if point.key not in pieces:
            raise ModelError(f"{where}: no results for {kind} at {point.tag()}")
        reload_text, point_text = pieces[point.key]
        values, failed, errors = sweeps.parse_log(point_text)
        errors += sweeps.parse_log(reload_text)[2]
        if errors:
            again = next_try(point, errors)
            if again is None or last:
                raise ModelError(f"{where}: {kind} at {point.tag()}: {'; '.join(errors[:3])}")
            retry.append(again)
            continue
        temps = {float(t) for t in TEMP_LINE.findall(point_text)}
        if temps != {point.temp}:
            raise ModelError(f"{where}: {kind} at {point.tag()} ran at {sorted(temps)} C")
        try:
            results[point.key] = point_of(values, failed, point, point_text, folder)
        except (RetryError, sweeps.MeasureError) as error:
            if last:
                raise ModelError(str(error))
            retry.append(Point(point.rail, point.temp, point.scale + 1, point.fine, point.shunt))
    if status != 0 and not retry:
        raise ModelError(f"{where}: ngspice exit status {status} with every point read")
    return results, retry, spent


def run_points(setting, kind, points, deck_of, point_of, parts=1):
    """Run points in batched decks, then again those whose window was short or whose run failed.

    The points are dealt over parts, each its own ngspice run in its own
    folder. ngspice exits with status 1 after a failed measure or an aborted
    run. That status is accepted only when some point of the run is to be run
    again.
    """
    results = {}
    pending = list(points)
    seconds = 0.0
    for attempt in range(1, TRIES + 1):
        name = f"{kind}_{attempt}"
        shares = [pending[n::parts] for n in range(parts) if pending[n::parts]]
        folders = [setting.folder / (name if len(shares) == 1 else f"{name}_{n + 1}") for n in range(len(shares))]
        with ThreadPoolExecutor(max_workers=len(shares)) as pool:
            runs = [pool.submit(run_part, kind, folder, share, deck_of, point_of, attempt == TRIES)
                    for folder, share in zip(folders, shares)]
            outcomes = [run.result() for run in runs]
        retry = []
        for found, again, spent in outcomes:
            results.update(found)
            retry += again
            seconds += spent
        longest = max(spent for _, _, spent in outcomes)
        print(f"{kind}: {len(pending) - len(retry)} of {len(pending)} points in {longest:.0f} s"
              + (f" on {len(shares)} runs" if len(shares) > 1 else "")
              + (f", {len(retry)} to run again" if retry else ""), flush=True)
        if not retry:
            return results, seconds
        pending = sorted(retry, key=lambda point: point.key)
    raise ModelError(f"{kind}: points left after {TRIES} tries")


def simulate(setting, points, noise=True):
    """Run the event generator's parts, the line and the noise side by side, one thread each."""
    open_gate()
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=3) as pool:
        eg_run = pool.submit(run_points, setting, "eg", points, lambda p: eg_deck(setting, p),
                             lambda v, f, p, t, d: eg_point(v, f, setting, p), parts=EG_PARTS)
        line_run = pool.submit(run_points, setting, "line", points, lambda p: line_deck(setting, p),
                               lambda v, f, p, t, d: line_point(v, f, p), parts=LINE_PARTS)
        noise_run = pool.submit(run_points, setting, "noise", points, lambda p: noise_deck(setting, p),
                                lambda v, f, p, t, d: noise_point(v, f, p, d, t)) if noise else None
        eg, eg_seconds = eg_run.result()
        line, line_seconds = line_run.result()
        noise_results, noise_seconds = noise_run.result() if noise else ({}, 0.0)
    print(f"simulated in {time.monotonic() - start:.0f} s, ngspice runs {eg_seconds + line_seconds + noise_seconds:.0f} s "
          f"in all (event generator {eg_seconds:.0f} s, line {line_seconds:.0f} s"
          + (f", noise {noise_seconds:.0f} s)" if noise else ")"), flush=True)
    return eg, line, noise_results
