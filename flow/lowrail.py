#!/usr/bin/env python3
"""Encoder timing below the Liberty range"""
import argparse
import itertools
import math
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import gates_to_spice  # noqa: E402

PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech" / "ngspice" / "models"
OSDI = PDK / "libs.tech" / "ngspice" / "osdi"
CELLS = PDK / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
DESIGN = "ihp-sg13g2/keeprail_encoder/base"
PERIOD_NS = 20.0

# model sections as signoff writes them for each process corner
SECTIONS = {
    "ss": ("mos_ss", "mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss"),
    "sf": ("mos_sf", "mos_sf", "res_typ", "cap_typ", "hbt_typ", "dio_tt"),
    "tt": ("mos_tt", "mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt"),
}
LIBRARIES = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib",
             "cornerHBT.lib", "cornerDIO.lib")

# rail, process, temperature and the simulated window for each run
CONDITIONS = (
    (0.6, "ss", -40, 6000.0),
    (0.6, "sf", -40, 6000.0),
    (0.6, "tt", 25, 3000.0),
    (0.8, "ss", -40, 1500.0),
    (1.08, "ss", -40, 300.0),
)

DRIVER = "sg13g2_buf_4"
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"] + [
    f"osdi {OSDI / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "mosvar.osdi", "r3_cmc.osdi")]


class TimingError(Exception):
    """A path or simulation that cannot be read; the run must fail."""


# timing reports

PIN_LINE = re.compile(r"^\s*(?:\d+\s+[-\d.]+\s+)?[-\d.]+\s+[-\d.]+\s+[-\d.]+\s+([\^v])\s+(\S+)\s+\((\S+)\)\s*$")


def read_paths(path):
    """Paths of an OpenSTA full_clock_expanded report: group, and launch and capture pins."""
    try:
        text = open(path).read()
    except OSError as err:
        raise TimingError(f"cannot read {path}: {err}") from None
    found = []
    for block in re.split(r"^Startpoint:", text, flags=re.M)[1:]:
        group = re.search(r"^Path Group:\s*(\S.*?)\s*$", block, re.M)
        kind = re.search(r"^Path Type:\s*(max|min)\s*$", block, re.M)
        slack = re.search(r"^\s*(-?[\d.]+)\s+slack \((MET|VIOLATED)\)", block, re.M)
        if not group or not kind or not slack or "data arrival time" not in block:
            raise TimingError(f"{path}: a path without group, type, arrival or slack")
        launch_text, capture_text = block.split("data arrival time", 1)
        launch = [m.groups() for m in map(PIN_LINE.match, launch_text.splitlines()) if m]
        capture = [m.groups() for m in map(PIN_LINE.match, capture_text.splitlines()) if m]
        found.append({"group": group.group(1), "type": kind.group(1), "slack": float(slack.group(1)),
                      "launch": launch, "capture": capture})
    if not found:
        raise TimingError(f"{path}: no path found")
    return found


def worst_path(paths, group, skip=None):
    """The path of the group with the least slack, between flip-flops, skipping endpoints that match."""
    chosen = [path for path in paths if path["group"] == group and path["launch"]
              and path["launch"][-1][1].endswith("/D")
              and not (skip and re.match(skip, path["launch"][-1][1]))]
    if not chosen:
        raise TimingError(f"no register path of group {group}")
    return min(chosen, key=lambda path: path["slack"])


def split_path(path):
    """Clock pins to the launch flop, data stages from its Q, and clock pins to the capture flop."""
    points = path["launch"]
    start = next((n for n in range(len(points) - 1)
                  if points[n][1].endswith("/CLK") and points[n + 1][1].endswith("/Q")
                  and points[n][1].rsplit("/", 1)[0] == points[n + 1][1].rsplit("/", 1)[0]), None)
    if start is None:
        raise TimingError("path does not start at a flip-flop clocked on CLK")
    clock = points[:start + 1]
    data = points[start:]
    capture = path["capture"]
    if not capture or not capture[-1][1].endswith("/CLK") or not data[-1][1].endswith("/D"):
        raise TimingError("path does not end at a flip-flop's D with its CLK")
    return clock, data, capture


# Liberty functions

def read_functions(path, cells):
    """Output pin functions of the named cells, {cell: {pin: expression}}."""
    try:
        text = open(path).read()
    except OSError as err:
        raise TimingError(f"cannot read {path}: {err}") from None
    functions = {}
    for cell in cells:
        match = re.search(r"^\s*cell\s*\(\s*\"?" + re.escape(cell) + r"\"?\s*\)\s*\{", text, re.M)
        if not match:
            raise TimingError(f"{path}: cell {cell} missing")
        depth, end = 1, match.end()
        while depth and end < len(text):
            depth += {"{": 1, "}": -1}.get(text[end], 0)
            end += 1
        body = text[match.end():end]
        pins = {}
        for pin in re.finditer(r"pin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", body):
            chunk = body[pin.end():pin.end() + 400]
            function = re.match(r"[^{}]*?function\s*:\s*\"([^\"]*)\"", chunk, re.S)
            if function:
                pins[pin.group(1).upper()] = function.group(1)
        functions[cell] = pins
    return functions


def evaluate(expression, values):
    """Value of a Liberty function (! * + ^, parentheses) for {pin: 0 or 1}."""
    tokens = re.findall(r"[A-Za-z_]\w*|[!*+^()&|01]", expression)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def atom():
        token = take()
        if token == "!":
            return 1 - atom()
        if token == "(":
            value = either()
            if take() != ")":
                raise TimingError(f"unbalanced function {expression!r}")
            return value
        if token in ("0", "1"):
            return int(token)
        if token.upper() not in values:
            raise TimingError(f"function {expression!r} uses unknown pin {token}")
        return values[token.upper()]

    def both():
        value = atom()
        while peek() in ("*", "&") or (peek() not in (None, "+", "|", "^", ")")):
            if peek() in ("*", "&"):
                take()
            value &= atom()
        return value

    def differ():
        value = both()
        while peek() == "^":
            take()
            value ^= both()
        return value

    def either():
        value = differ()
        while peek() in ("+", "|"):
            take()
            value |= differ()
        return value

    result = either()
    if position != len(tokens):
        raise TimingError(f"unparsed function {expression!r}")
    return result


def sensitise(function, inputs, pin, rising_in, rising_out):
    """Side-input levels that pass the pin's edge to the output with the reported sense."""
    sides = [name for name in inputs if name != pin]
    for levels in itertools.product((0, 1), repeat=len(sides)):
        values = dict(zip(sides, levels))
        low = evaluate(function, {**values, pin: 0})
        high = evaluate(function, {**values, pin: 1})
        if low != high and (high if rising_in else low) == int(rising_out):
            return values
    raise TimingError(f"no side inputs pass {pin} through {function!r}")


# netlist and parasitics

def read_netlist(path):
    try:
        text = open(path).read()
    except OSError as err:
        raise TimingError(f"cannot read {path}: {err}") from None
    try:
        _, _, _, _, instances, assigns = gates_to_spice.parse_module(text)
    except gates_to_spice.NetlistError as err:
        raise TimingError(f"{path}: {err}") from None
    if assigns:
        raise TimingError(f"{path}: assign statements are not supported here")
    cells = {}
    loads = {}
    for cell, instance, pins in instances:
        cells[instance] = (cell, {pin: gates_to_spice.bit_name(bit) for pin, bit in pins.items()})
        for pin, bit in pins.items():
            if pin not in gates_to_spice.OUTPUT_PINS:
                loads.setdefault(gates_to_spice.bit_name(bit), []).append((instance, pin))
    return cells, loads


def read_wire_caps(path):
    """Total wire capacitance of each net in F, from a SPEF file."""
    try:
        text = open(path).read()
    except OSError as err:
        raise TimingError(f"cannot read {path}: {err}") from None
    scale = re.search(r"^\*C_UNIT\s+([\d.]+)\s+(FF|PF)\s*$", text, re.M)
    if not scale:
        raise TimingError(f"{path}: no *C_UNIT")
    unit = float(scale.group(1)) * (1e-15 if scale.group(2) == "FF" else 1e-12)
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", text.split("*PORTS")[0].split("*NAME_MAP")[-1], re.M))
    caps = {}
    for key, value in re.findall(r"^\*D_NET\s+(\S+)\s+([\d.eE+-]+)\s*$", text, re.M):
        name = names.get(key, key).replace("\\", "")
        caps[name] = float(value) * unit
    if not caps:
        raise TimingError(f"{path}: no *D_NET")
    return caps


# decks

def node(name):
    return "n_" + re.sub(r"[^A-Za-z0-9_]", "_", name).lower()


def header(process, temp):
    lines = [f".lib {MODELS / library} {section}" for library, section in zip(LIBRARIES, SECTIONS[process])]
    # Use KLU, because the default solver fails the operating point of the path decks.
    return lines + [f".include {CELLS}", ".option method=gear reltol=1e-4 klu", f".temp {temp}"]


class Deck:
    def __init__(self, ports):
        self.ports = ports
        self.lines = []
        self.names = set()

    def instance(self, label, cell, connections):
        label = "x" + re.sub(r"[^A-Za-z0-9_]", "_", label).lower()
        if label in self.names:
            raise TimingError(f"instance {label} placed twice")
        self.names.add(label)
        nodes = []
        for pin in self.ports[cell]:
            if pin == "VDD":
                nodes.append("vdd")
            elif pin == "VSS":
                nodes.append("0")
            elif pin in connections:
                nodes.append(connections[pin])
            elif pin in gates_to_spice.OUTPUT_PINS:
                nodes.append(f"open_{label}_{pin.lower()}")
            else:
                raise TimingError(f"{label}: input {pin} of {cell} left open")
        self.lines.append(f"{label} {' '.join(nodes)} {cell}")


def path_stages(clock, data, capture):
    """On-path cells as (instance, input pin, output pin, input rising, output rising, role)."""
    stages = []
    for role, points in (("clock", clock), ("data", data), ("capture", capture)):
        for first, second in zip(points, points[1:]):
            source, sink = first[1].rsplit("/", 1), second[1].rsplit("/", 1)
            if len(source) == 2 and len(sink) == 2 and source[0] == sink[0]:
                stages.append((source[0], source[1].upper(), sink[1].upper(), first[0] == "^",
                               second[0] == "^", role))
    return stages


def build_deck(path, netlist, wire_caps, functions, ports, condition):
    """ngspice deck of one timing path with its clock tree, side inputs tied and every load."""
    vdd, process, temp, window = condition
    cells, loads = netlist
    clock, data, capture = split_path(path)
    launch_flop = data[0][1].rsplit("/", 1)[0]
    capture_flop = capture[-1][1].rsplit("/", 1)[0]
    deck = Deck(ports)
    nets = set()
    taken = set()

    # place the on-path cells with their side inputs tied
    on_path = set()
    for instance, pin_in, pin_out, rising_in, rising_out, role in path_stages(clock, data, capture):
        if instance not in cells:
            raise TimingError(f"path cell {instance} is not in the netlist")
        cell, pins = cells[instance]
        if instance in (launch_flop, capture_flop) and pin_in == "CLK":
            continue
        if instance in on_path:
            continue
        on_path.add(instance)
        output = pins.get(pin_out)
        if output is None:
            raise TimingError(f"{instance}/{pin_out} is not connected")
        function = functions.get(cell, {}).get(pin_out)
        if function is None:
            raise TimingError(f"no Liberty function for {cell}/{pin_out}")
        levels = sensitise(function, [p for p in pins if p not in gates_to_spice.OUTPUT_PINS],
                           pin_in, rising_in, rising_out)
        connections = {pin_out: node(output), pin_in: node(pins[pin_in])}
        connections.update({pin: ("vdd" if level else "0") for pin, level in levels.items()})
        deck.instance(instance, cell, connections)
        nets |= {pins[pin_in], output}
        taken.add((instance, pin_in))

    # launch and capture flops, kept apart where they are one cell
    launch_cell, launch_pins = cells[launch_flop]
    capture_cell, capture_pins = cells[capture_flop]
    launch_q = launch_pins["Q"]
    deck.instance("launch_" + launch_flop, launch_cell,
                  {"CLK": node(launch_pins["CLK"]), "D": "launch_d", "RESET_B": "vdd", "Q": node(launch_q)})
    deck.instance("capture_" + capture_flop, capture_cell,
                  {"CLK": node(capture_pins["CLK"]), "D": node(capture_pins["D"]), "RESET_B": "vdd",
                   "Q": "capture_q"})
    nets |= {launch_pins["CLK"], capture_pins["CLK"], capture_pins["D"], launch_q}
    taken |= {(launch_flop, "CLK"), (capture_flop, "CLK"), (capture_flop, "D")}
    clock_port = clock[0][1]
    if clock_port != "clk":
        raise TimingError(f"path clock starts at {clock_port}, not at the clk port")

    # load every path net with its other pins and its wire
    for net in sorted(nets):
        for instance, pin in loads.get(net, []):
            if (instance, pin) in taken:
                continue
            cell, _ = cells[instance]
            ties = {other: "0" for other in ports[cell]
                    if other not in ("VDD", "VSS", pin) and other not in gates_to_spice.OUTPUT_PINS}
            deck.instance(f"load_{instance}_{pin}", cell, {**ties, pin: node(net)})
        if net not in wire_caps:
            raise TimingError(f"net {net} has no wire capacitance in the SPEF")
        deck.lines.append(f"cw_{node(net)[2:]} {node(net)} 0 {wire_caps[net]:.4e}")

    # edges: one clock to set the launch flop, one to launch, and one to capture
    rising_q = data[1][0] == "^"
    first, launch_at = window * 0.05, window * 0.25
    slope = 0.1 if vdd > 1 else 0.3
    clock_wave = [(0, 0), (first, 0), (first + slope, vdd), (first + window * 0.1, vdd),
                  (first + window * 0.1 + slope, 0), (launch_at, 0), (launch_at + slope, vdd)]
    start_level = 0 if rising_q else vdd
    data_wave = [(0, start_level), (first + window * 0.1, start_level),
                 (first + window * 0.1 + slope, vdd - start_level)]
    lines = ["* keeprail encoder path at low rail"] + header(process, temp)
    lines += [f"vsup vdd 0 {vdd}",
              f"vclk clk_src 0 pwl({' '.join(f'{t}n {v}' for t, v in clock_wave)})",
              f"vdata data_src 0 pwl({' '.join(f'{t}n {v}' for t, v in data_wave)})"]
    deck.instance("driver_clk", DRIVER, {"A": "clk_src", "X": node(clock_port)})
    deck.instance("driver_data", DRIVER, {"A": "data_src", "X": "launch_d"})
    lines += deck.lines

    # times of the launching edge along the path
    half = vdd / 2
    after = launch_at - window * 0.01
    rising_d = data[-1][0] == "^"
    lines += [
        f".meas tran t_source when v({node(clock_port)})={half} rise=1 td={after}n",
        f".meas tran t_launch when v({node(launch_pins['CLK'])})={half} rise=1 td={after}n",
        f".meas tran t_capture when v({node(capture_pins['CLK'])})={half} rise=1 td={after}n",
        f".meas tran t_q when v({node(launch_q)})={half} {'rise' if rising_q else 'fall'}=1 td={after}n",
        f".meas tran t_d when v({node(capture_pins['D'])})={half} {'rise' if rising_d else 'fall'}=1 td={after}n",
        f".meas tran v_end find v({node(capture_pins['D'])}) at={window * 0.99}n",
        f".tran {window / 4000}n {window}n",
        ".end",
    ]
    return lines, rising_d


def flop_deck(cell, ports, condition, offset_ns, rising_d, setup):
    """One flop: D moves offset_ns before (setup) or after (hold) the measured clock edge."""
    vdd, process, temp, window = condition
    slope = 0.1 if vdd > 1 else 0.3
    edge = window * 0.5
    low, high = (0, vdd) if rising_d else (vdd, 0)
    clock_wave = [(0, 0), (window * 0.1, 0), (window * 0.1 + slope, vdd), (window * 0.3, vdd),
                  (window * 0.3 + slope, 0), (edge, 0), (edge + slope, vdd)]
    if setup:
        # the old level is set by the first edge, the new one must be caught at the second
        move = edge - offset_ns
        data_wave = [(0, low), (move, low), (move + slope, high)]
    else:
        # the new level is set up early and must hold against a return to the old one
        move = edge + offset_ns
        data_wave = [(0, low), (window * 0.35, low), (window * 0.35 + slope, high), (move, high),
                     (move + slope, low)]
    points = sorted(data_wave)
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise TimingError(f"offset {offset_ns} ns does not fit the window")
    deck = Deck(ports)
    deck.instance("driver_clk", DRIVER, {"A": "clk_src", "X": "clk"})
    deck.instance("driver_data", DRIVER, {"A": "data_src", "X": "d"})
    deck.instance("flop", cell, {"CLK": "clk", "D": "d", "RESET_B": "vdd", "Q": "q"})
    deck.instance("load", "sg13g2_inv_1", {"A": "q"})
    half = vdd / 2
    lines = ["* keeprail encoder flop window"] + header(process, temp)
    lines += [f"vsup vdd 0 {vdd}",
              f"vclk clk_src 0 pwl({' '.join(f'{t}n {v}' for t, v in clock_wave)})",
              f"vdata data_src 0 pwl({' '.join(f'{t}n {v}' for t, v in points)})"] + deck.lines
    lines += [f".meas tran t_clock when v(clk)={half} rise=1 td={edge - window * 0.01}n",
              f".meas tran v_q find v(q) at={window * 0.99}n",
              f".meas tran t_q when v(q)={half} cross=1 td={edge - window * 0.01}n",
              f".tran {window / 4000}n {window}n", ".end"]
    return lines


# simulation

def simulate(lines, folder, names, optional=()):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=1800)
    except (OSError, subprocess.TimeoutExpired) as err:
        raise TimingError(f"ngspice in {folder}: {err}") from None
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise TimingError(f"ngspice failed in {folder}, see run.log")
    values = {}
    for name in names:
        match = re.search(rf"^\s*{name}\s*=\s*([-+\d.eE]+)", result.stdout, re.M)
        if match:
            values[name] = float(match.group(1))
        elif name not in optional:
            raise TimingError(f"measure {name} failed in {folder}, see run.log")
    return values


def flop_passes(cell, ports, condition, offset, rising_d, setup, folder, reference):
    values = simulate(flop_deck(cell, ports, condition, offset, rising_d, setup), folder,
                      ("t_clock", "v_q", "t_q"), optional=("t_q",))
    vdd = condition[0]
    wanted = vdd if rising_d else 0.0
    if abs(values["v_q"] - wanted) > 0.1 * vdd:
        return False, None
    if "t_q" not in values:
        return False, None
    delay = values["t_q"] - values["t_clock"]
    if reference is not None and delay > 1.1 * reference:
        return False, delay
    return True, delay


def flop_window(cell, ports, condition, rising_d, setup, folder):
    """Setup or hold time in ns of one data edge, by bisection to a 10% clock-to-q push-out."""
    window = condition[3]
    span = window * 0.04
    good = span
    passed, reference = flop_passes(cell, ports, condition, good, rising_d, setup, folder / "reference", None)
    if not passed:
        raise TimingError(f"{cell} fails with D {span:.4g} ns away from the clock edge")
    bad = -span
    passed, _ = flop_passes(cell, ports, condition, bad, rising_d, setup, folder / "bad", reference)
    if passed:
        raise TimingError(f"{cell} still passes with D {-span:.4g} ns across the clock edge")
    for step in range(14):
        middle = 0.5 * (good + bad)
        passed, _ = flop_passes(cell, ports, condition, middle, rising_d, setup, folder / f"step{step}", reference)
        if passed:
            good = middle
        else:
            bad = middle
    return good, reference


def run_path(name, path, condition, out, functions, ports, netlist, wire_caps, hold, windows):
    vdd, process, temp, _ = condition
    tag = f"{process}_{str(temp).replace('-', 'm')}c_{str(vdd).replace('.', 'v')}"
    lines, rising_d = build_deck(path, netlist, wire_caps, functions, ports, condition)
    values = simulate(lines, out / name / tag, ("t_source", "t_launch", "t_capture", "t_q", "t_d", "v_end"))
    wanted = vdd if rising_d else 0.0
    if abs(values["v_end"] - wanted) > 0.1 * vdd:
        raise TimingError(f"{name} at {tag}: D ends at {values['v_end']:.3g} V, not at {wanted} V")
    ns = {key: value * 1e9 for key, value in values.items() if key.startswith("t_")}

    # characterise the capture flop once for each data edge and check
    capture_cell = netlist[0][split_path(path)[2][-1][1].rsplit("/", 1)[0]][0]
    key = (capture_cell, condition, rising_d, hold)
    if key not in windows:
        check = "hold" if hold else "setup"
        windows[key] = flop_window(capture_cell, ports, condition, rising_d, not hold,
                                   out / "flop" / tag / f"{check}_{'rise' if rising_d else 'fall'}")
    window, _ = windows[key]
    arrival = ns["t_d"] - ns["t_source"]
    capture_latency = ns["t_capture"] - ns["t_source"]
    return {
        "skew": capture_latency - (ns["t_launch"] - ns["t_source"]),
        "clock_to_d": ns["t_d"] - ns["t_launch"],
        "window": window,
        # least period for a setup path, margin for a hold path
        "result": arrival - capture_latency - window if hold else arrival - capture_latency + window,
    }


def report_paths(results, lib, out):
    """Worst path to every endpoint at the slow corner, setup and hold, from OpenSTA."""
    env = {**os.environ, "KEEPRAIL_RESULTS": str(results.resolve()), "KEEPRAIL_OUT": str(out.resolve()),
           "KEEPRAIL_LIBS": str(lib), "KEEPRAIL_ROOT": str(pathlib.Path.cwd())}
    script = pathlib.Path(__file__).resolve().parent / "paths.tcl"
    try:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                                env=env, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as err:
        raise TimingError(f"openroad: {err}") from None
    (out / "paths.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "Error" in result.stdout:
        raise TimingError(f"openroad failed, see {out / 'paths.log'}")


def table_of(chosen, rows):
    lines = ["Encoder timing below the Liberty range: routed netlist, SPEF wire loads, every fanout pin as a",
             "gate of its own cell, side inputs tied, kit standard-cell SPICE in ngspice. Times in ns.", ""]
    for kind, label in (("setup", "count"), ("control", "control"), ("hold", "hold")):
        data = split_path(chosen[kind])[1]
        lines.append(f"{label:>8} path: {data[0][1]} to {data[-1][1]}, {len(data) // 2 - 1} gates after the flop, "
                     f"{chosen[kind]['slack']:.3f} ns slack at the slow Liberty corner")
    lines += ["",
              "cq+path: launch clock pin to D. skew: capture minus launch clock latency. setup, hold: capture flop,",
              "10% clock-to-q push-out. period = cq+path - skew + setup. margin = cq+path - skew - hold.",
              "cycles: 20 ns clock cycles that the period takes.", "",
              f"{'rail':>5} {'corner':>6} {'temp':>5} | {'count path':^34} | {'control path':^34} | "
              f"{'hold path':^26}",
              f"{'':>5} {'':>6} {'':>5} | {'cq+path':>8} {'skew':>6} {'setup':>6} {'period':>8} {'cyc':>3} | "
              f"{'cq+path':>8} {'skew':>6} {'setup':>6} {'period':>8} {'cyc':>3} | "
              f"{'cq+path':>7} {'skew':>6} {'hold':>6} {'margin':>7}"]
    for (vdd, process, temp, _), paths in rows:
        cells = []
        for kind in ("setup", "control"):
            path = paths[kind]
            cells.append(f"{path['clock_to_d']:>8.4g} {path['skew']:>6.3f} {path['window']:>6.3g} "
                         f"{path['result']:>8.4g} {math.ceil(path['result'] / PERIOD_NS):>3}")
        hold = paths["hold"]
        cells.append(f"{hold['clock_to_d']:>7.4g} {hold['skew']:>6.3f} {hold['window']:>6.3g} {hold['result']:>7.4g}")
        lines.append(f"{vdd:>5} {process:>6} {temp:>5} | " + " | ".join(cells))
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--flow", default="build/flow", help="work folder of flow/run.sh")
    parser.add_argument("--out", default="build/flow/lowrail", help="run folders")
    parser.add_argument("--rail", type=float, action="append", help="run only this rail (repeatable)")
    args = parser.parse_args()
    conditions = [c for c in CONDITIONS if not args.rail or c[0] in args.rail]
    out = pathlib.Path(args.out)
    results = pathlib.Path(args.flow) / "results" / DESIGN
    lib = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2" / "lib" / \
        "sg13g2_stdcell_slow_1p08V_125C.lib"
    try:
        # pick the node clock's worst paths at the slow corner
        out.mkdir(parents=True, exist_ok=True)
        print("lowrail: paths at the slow corner")
        report_paths(results, lib, out)
        setup_paths = read_paths(out / "paths_setup.rpt")
        chosen = {
            "setup": worst_path(setup_paths, "clk"),
            "control": worst_path(setup_paths, "clk", skip=r"code\["),
            "hold": worst_path(read_paths(out / "paths_hold.rpt"), "clk"),
        }
        for kind, path in chosen.items():
            data = split_path(path)[1]
            print(f"lowrail: {kind} path {data[0][1]} to {data[-1][1]}, slack {path['slack']:.3f} ns")
        netlist = read_netlist(results / "6_final.v")
        wire_caps = read_wire_caps(results / "6_final.spef")
        ports = gates_to_spice.read_cell_ports(CELLS)
        functions = read_functions(lib, sorted({cell for cell, _ in netlist[0].values()}))

        # simulate each path at each rail and corner
        rows = []
        windows = {}
        for condition in conditions:
            vdd, process, temp, _ = condition
            print(f"lowrail: {vdd} V, {process}, {temp} C")
            paths = {kind: run_path(kind, chosen[kind], condition, out, functions, ports, netlist, wire_caps,
                                    kind == "hold", windows) for kind in ("setup", "control", "hold")}
            rows.append((condition, paths))
            print(f"lowrail: least period {paths['setup']['result']:.4g} ns (count), "
                  f"{paths['control']['result']:.4g} ns (control), hold margin {paths['hold']['result']:.4g} ns")
    except (TimingError, gates_to_spice.NetlistError) as err:
        print(f"lowrail: {err}", file=sys.stderr)
        sys.exit(1)

    # write the table beside the run folders
    table = table_of(chosen, rows)
    (out.parent / f"{out.name}.txt").write_text("\n".join(table) + "\n")
    print("\n".join(table))


if __name__ == "__main__":
    main()
