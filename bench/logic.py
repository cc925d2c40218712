#!/usr/bin/env python3
"""keeprail encoder bench"""
import csv
import math
import os
import pathlib
import random
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
TABLE = ROOT / "model" / "transfer.csv"
RTL = ROOT / "rtl" / "keeprail_encoder.sv"
BENCHES = ROOT / "bench" / "logic"
COLUMNS = ["corner", "vdd", "t_eg_ns", "t_stage_ps", "count", "t_untapped_ps", "stages", "code"]

TAPS = 64
WIDE_TAPS = 128
TRIM_MIN, TRIM_MAX = -32, 31
CODE_MAX = 127
SEED = 20240
PERIOD_PS = 20000

NORMAL, SHORT_HIGH, SHORT_LOW = 0, 1, 2

SUMMARY = re.compile(r"^summary (.*)$", re.MULTILINE)


class LogicError(Exception):
    pass


# read the transfer table

def read_codes(path=TABLE, taps=TAPS):
    """(corner, vdd, code) for every row of the transfer table."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise LogicError(f"cannot read {path}: {error.strerror}") from None
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    rows = list(csv.reader(lines))
    if not rows or rows[0] != COLUMNS:
        raise LogicError(f"{path}: header is not {','.join(COLUMNS)}")
    codes = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(COLUMNS):
            raise LogicError(f"{path}: row {number} has {len(row)} fields")
        corner, vdd, code = row[0], row[1], row[-1]
        try:
            vdd = float(vdd)
            code = int(code)
        except ValueError:
            raise LogicError(f"{path}: row {number} has no rail or integer code") from None
        if not corner or not math.isfinite(vdd):
            raise LogicError(f"{path}: row {number} has no corner or rail")
        if not 0 <= code <= taps:
            raise LogicError(f"{path}: row {number} has code {code} outside 0 to {taps}")
        codes.append((corner, vdd, code))
    if not codes:
        raise LogicError(f"{path}: no rows")
    return codes


# expected code

def thermometer(count, taps):
    if not 0 <= count <= taps:
        raise LogicError(f"count {count} outside 0 to {taps}")
    return [1] * count + [0] * (taps - count)


def remove_bubbles(bits):
    """Majority of each bit and its two neighbours, with a one below tap 0 and a zero above the top."""
    padded = [1] + list(bits) + [0]
    return [1 if padded[i] + padded[i + 1] + padded[i + 2] >= 2 else 0 for i in range(len(bits))]


def expected_code(bits, trim):
    if not TRIM_MIN <= trim <= TRIM_MAX:
        raise LogicError(f"trim {trim} outside {TRIM_MIN} to {TRIM_MAX}")
    if any(bit not in (0, 1) for bit in bits):
        raise LogicError("therm holds a value that is not 0 or 1")
    total = sum(remove_bubbles(bits)) + trim
    return min(max(total, 0), CODE_MAX)


# write the vectors

def vector_line(kind, bits, trim, setup_ps, pulse_ps, release_ps):
    value = sum(bit << i for i, bit in enumerate(bits))
    digits = (len(bits) + 3) // 4
    return (f"{kind} {value:0{digits}x} {trim & 0x3f:02x} {expected_code(bits, trim)} "
            f"{setup_ps} {pulse_ps} {release_ps}")


def bubbled(count, taps):
    """Single bubbles around a thermometer of count ones: a hole, a stray one, and both."""
    cases = []
    if count >= 3:
        hole = thermometer(count, taps)
        hole[count // 2] = 0
        cases.append(hole)
    if count + 2 < taps:
        stray = thermometer(count, taps)
        stray[count + 2] = 1
        cases.append(stray)
        if count >= 3:
            both = list(stray)
            both[count // 2] = 0
            cases.append(both)
    return cases


def edge_cases(taps):
    """Codes at both ends of the range, trims that reach or pass each saturation limit."""
    counts = sorted({0, 1, 2, 31, 32, 33, taps - 1, taps} | ({95, 96, 97} if taps > 97 else set()))
    trims = [TRIM_MIN, TRIM_MIN + 1, -2, -1, 0, 1, TRIM_MAX - 1, TRIM_MAX]
    cases = [thermometer(count, taps) for count in counts for _ in trims]
    trims = trims * len(counts)

    # bubbles at tap 0 and at the top tap
    bottom = thermometer(6, taps)
    bottom[0] = 0
    top = thermometer(0, taps)
    top[taps - 1] = 1
    full = thermometer(taps, taps)
    full[taps - 2] = 0
    cases += [bottom, top, full]
    trims += [0, 0, 0]
    return list(zip(cases, trims))


def build_vectors(codes, taps, seed=SEED):
    """Vector lines for the testbench, in a fixed order from a fixed seed."""
    chance = random.Random(seed + taps)
    conversions = []
    for _, _, code in codes:
        conversions.append((thermometer(code, taps), 0))
        conversions.append((thermometer(code, taps), chance.randint(TRIM_MIN, TRIM_MAX)))
        conversions += [(bits, 0) for bits in bubbled(code, taps)]
    conversions += edge_cases(taps)

    # The testbench times every done edge from a clock edge (a multiple of 10 ns),
    # so odd setups and releases and pulses in steps of 4 ps keep done off the
    # clock edges. Short setups make back-to-back conversions.
    lines = []
    held = False
    for number, (bits, trim) in enumerate(conversions):
        release_ps = chance.randint(300, 3 * PERIOD_PS) | 1
        pulse_ps = 4 * chance.randint(500, PERIOD_PS // 4 - 1000)
        if held and number % 7 == 3:
            kind = SHORT_LOW
        elif number % 11 == 5:
            kind = SHORT_HIGH
        else:
            kind, pulse_ps = NORMAL, 0
        setup_ps = chance.choice([chance.randint(200, 900), chance.randint(1000, 4 * PERIOD_PS)]) | 1
        lines.append(vector_line(kind, bits, trim, setup_ps, pulse_ps, release_ps))
        held = kind != SHORT_HIGH
    return lines


# run Icarus

def parse_summary(text, names):
    found = SUMMARY.findall(text)
    if len(found) != 1:
        raise LogicError(f"testbench printed {len(found)} summary lines")
    words = found[0].split()
    if len(words) % 2:
        raise LogicError(f"garbled summary: {found[0]}")
    values = {}
    for name, value in zip(words[::2], words[1::2]):
        if not re.fullmatch(r"\d+", value):
            raise LogicError(f"garbled summary: {found[0]}")
        values[name] = int(value)
    missing = [name for name in names if name not in values]
    if missing:
        raise LogicError(f"summary lacks {', '.join(missing)}")
    return values


def run(command, folder, log_name):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stdout.write(result.stdout + result.stderr)
        raise LogicError(f"{command[0]} exited with {result.returncode}, see {folder / log_name}")
    return result.stdout


def simulate(folder, top, source, name, parameters, plusargs, names):
    tools = [shutil.which("iverilog"), shutil.which("vvp")]
    if not all(tools):
        raise LogicError("iverilog or vvp is not on PATH")
    image = folder / f"{name}.vvp"
    command = [tools[0], "-g2012", "-o", str(image), "-s", top]
    command += [f"-P{top}.{key}={value}" for key, value in parameters.items()]
    command += [str(source), str(RTL)]
    run(command, folder, f"{name}.compile.log")
    text = run([tools[1], "-n", str(image)] + plusargs, folder, f"{name}.log")
    for line in text.splitlines():
        if line.startswith(("miss:", "unknown:")):
            print(f"  {name} {line}")
    return parse_summary(text, names)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)

    codes = read_codes()
    corners = sorted({corner for corner, _, _ in codes})
    print(f"logic: {len(codes)} codes from the transfer table, corners {' '.join(corners)}", flush=True)

    errors = 0
    for taps in (TAPS, WIDE_TAPS):
        lines = build_vectors(codes, taps)
        vectors = folder / f"vectors_{taps}.txt"
        vectors.write_text("\n".join([str(len(lines))] + lines) + "\n")
        result = simulate(folder, "logic_tb", BENCHES / "logic_tb.sv", f"logic_{taps}", {"TAPS": taps},
                          [f"+vectors={vectors}"], ("conversions", "valid_rises", "errors"))
        if result["conversions"] != len(lines):
            raise LogicError(f"{taps} taps: {result['conversions']} of {len(lines)} conversions ran")
        print(f"logic: {taps} taps, {result['conversions']} conversions, {result['valid_rises']} valid pulses,"
              f" {result['errors']} errors", flush=True)
        errors += result["errors"]

    result = simulate(folder, "reset_tb", BENCHES / "reset_tb.sv", "reset", {"TAPS": TAPS}, [],
                      ("samples", "unknown_outputs", "errors"))
    if result["samples"] == 0:
        raise LogicError("reset test took no samples")
    print(f"logic: reset test, {result['samples']} samples, {result['unknown_outputs']} unknown,"
          f" {result['errors']} errors", flush=True)
    errors += result["errors"]

    print(f"errors = {errors}")
    print(f"unknown_outputs = {result['unknown_outputs']}")


if __name__ == "__main__":
    try:
        main()
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
