#!/usr/bin/env python3
# keeprail idle bench

import os
import pathlib
import re
import resource
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import measure  # noqa: E402

BENCH = ROOT / "bench"
IP = ROOT / "ip"
ENCODER = ROOT / "build" / "encoder" / "keeprail_encoder.sp"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SIMULATOR = ("ngspice", "-b")

ANALOG = "idle"
ENCODER_DECK = "idle_encoder"
BLOCKS = ("start", "eg", "line", "stop", "cap")

# These ip/ files define no cell of the netlist. They are written into the
# deck with their includes dropped, because signoff's netlist holds those cells.
WRAPPERS = ("keeprail", "eventgen")

WINDOW = 200e-9
QUIET = 100e-9
RAIL_SETTLED = 0.01

INCLUDE_LINE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCKT_LINE = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
ERROR_LINE = re.compile(r"^\s*error\b|timestep too small|aborted|fatal", re.IGNORECASE)


class IdleError(Exception):
    pass


# read the run settings

@dataclass(frozen=True)
class Setting:
    corner: str
    header: pathlib.Path
    netlist: pathlib.Path
    folder: pathlib.Path


def setting_from_env(env=os.environ):
    names = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not env.get(name)]
    if missing:
        raise IdleError(f"{', '.join(missing)} not set; run the bench through signoff")
    setting = Setting(env["SIGNOFF_CORNER"], pathlib.Path(env["SIGNOFF_HEADER"]),
                      pathlib.Path(env["SIGNOFF_NETLIST"]), pathlib.Path(env["SIGNOFF_DIR"]))
    for path in (setting.header, setting.netlist):
        if not path.is_file():
            raise IdleError(f"{path}: no such file")
    if not setting.folder.is_dir():
        raise IdleError(f"{setting.folder}: no such folder")
    return setting


# write the decks

def read_lines(path):
    try:
        return pathlib.Path(path).read_text().splitlines(True)
    except OSError as err:
        raise IdleError(f"cannot read {path}: {err.strerror}") from None


def include_target(deck, line):
    hit = INCLUDE_LINE.match(line)
    if not hit:
        return None
    name = hit.group(1).strip("'\"").replace("$PDK_ROOT", str(PDK_ROOT))
    return (pathlib.Path(deck).parent / name).resolve()


def missing_file(deck, target):
    if target.name == ENCODER.name:
        return f"{target} is missing; bash flow/netlist.sh writes it"
    return f"{pathlib.Path(deck).name} includes {target}, which does not exist"


def expand(deck, lines, cells):
    """Deck lines with ip/ wrappers in line, the netlist's cells left out and other includes made absolute."""
    out = []
    for line in lines:
        target = include_target(deck, line)
        if target is None:
            out.append(line if line.endswith("\n") else line + "\n")
        elif target.parent != IP:
            if not target.is_file():
                raise IdleError(missing_file(deck, target))
            out.append(f".include {target}\n")
        elif target.stem in WRAPPERS:
            out.append(expand(target, read_lines(target), cells))
        elif target.stem.lower() not in cells:
            raise IdleError(f"{pathlib.Path(deck).name} includes {target.name}, "
                            f"but the netlist holds no {target.stem}")
    return "".join(out)


def bench_deck(deck, setting):
    """A testbench with the corner's header after its title and signoff's netlist in place of ip/."""
    lines = read_lines(deck)
    if not lines or not lines[0].startswith("*"):
        raise IdleError(f"{deck} does not begin with a title line")
    title, body = lines[0], lines[1:]
    head = [title, f".include {setting.header}\n"]
    cells = set()
    if any((target := include_target(deck, line)) is not None and target.parent == IP for line in body):
        head.append(f".include {setting.netlist}\n")
        cells = {name.lower() for name in SUBCKT_LINE.findall("".join(read_lines(setting.netlist)))}
    return "".join(head) + expand(deck, body, cells)


# run a deck

def run_deck(folder, name, deck, simulator=SIMULATOR):
    """Write and run one deck in folder; return its waves and the CPU seconds that ngspice took."""
    folder = pathlib.Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / f"{name}.log", "w") as log:
        try:
            done = subprocess.run([*simulator, f"{name}.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                                  stdout=log, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise IdleError(f"{simulator[0]} not found") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if done.returncode != 0:
        raise IdleError(f"{folder / name}.log: ngspice exit status {done.returncode}")
    errors = [line.strip() for line in read_lines(folder / f"{name}.log") if ERROR_LINE.search(line)]
    if errors:
        raise IdleError(f"{folder / name}.log: {errors[0]}")
    return measure.read_raw(folder / f"{name}.raw"), seconds


# work out the figures

def analog_currents(waves):
    """Mean current of each block over the last 200 ns, which must start 100 ns after done fell."""
    time = measure.signal(waves, "time")
    done = measure.signal(waves, "v(done)")
    rail = float(measure.signal(waves, "v(vdd)")[-1])
    falls = measure.crossings(time, done, rail / 2, False)
    if falls.size != 1:
        raise measure.MeasureError(f"done fell {falls.size} times, expected once")
    t1 = float(time[-1])
    t0 = t1 - WINDOW
    if t0 < falls[0] + QUIET:
        raise measure.MeasureError("idle window starts less than 100 ns after done fell")
    currents = {block: measure.mean_current(time, measure.signal(waves, f"i(vm{block})"), t0, t1)
                for block in BLOCKS}
    return currents, float(falls[0])


def encoder_current(waves):
    """Mean encoder current over the last 200 ns, which must start 100 ns after the rail settled."""
    time = measure.signal(waves, "time")
    rail = measure.signal(waves, "v(vdd)")
    current = measure.signal(waves, "i(vmenc)")
    end = float(rail[-1])
    if not end > 0:
        raise measure.MeasureError("the encoder's rail never rose")
    away = np.nonzero(np.abs(rail - end) > RAIL_SETTLED * end)[0]
    settled = float(time[away[-1] + 1]) if away.size else float(time[0])
    t1 = float(time[-1])
    t0 = t1 - WINDOW
    if t0 < settled + QUIET:
        raise measure.MeasureError("encoder window starts less than 100 ns after its rail settled")
    return measure.mean_current(time, current, t0, t1), settled


def run_idle(setting, simulator=SIMULATOR):
    vdd = os.environ.get("SIGNOFF_VDD", "?")
    temp = os.environ.get("SIGNOFF_TEMP", "?")
    print(f"# idle at {setting.corner}, {vdd} V, {temp} C", flush=True)
    analog = bench_deck(BENCH / f"{ANALOG}.sp", setting)
    encoder = bench_deck(BENCH / f"{ENCODER_DECK}.sp", setting)

    # run the analog deck
    print(f"# running {ANALOG}.sp", flush=True)
    waves, analog_seconds = run_deck(setting.folder, ANALOG, analog, simulator)
    currents, fell = analog_currents(waves)
    print(f"# {ANALOG}.sp took {analog_seconds:.0f} s of CPU; done fell at {fell * 1e9:.0f} ns", flush=True)

    # run the encoder deck
    print(f"# running {ENCODER_DECK}.sp", flush=True)
    waves, encoder_seconds = run_deck(setting.folder, ENCODER_DECK, encoder, simulator)
    leakage, settled = encoder_current(waves)
    print(f"# {ENCODER_DECK}.sp took {encoder_seconds:.0f} s of CPU; its rail settled at {settled * 1e9:.0f} ns",
          flush=True)

    # print the figures
    for block in BLOCKS:
        print(f"i_{block}_ua = {currents[block] * 1e6:.4g}")
    print(f"i_idle_ua = {sum(currents.values()) * 1e6:.4g}")
    print(f"encoder_leakage_ua = {leakage * 1e6:.4g}")
    return 0


def main():
    try:
        return run_idle(setting_from_env())
    except (IdleError, measure.MeasureError) as err:
        print(f"idle: {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
