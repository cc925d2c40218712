#!/usr/bin/env python3
"""keeprail conversion demo"""
import argparse
import os
import pathlib
import re
import signal
import subprocess
import sys
import threading
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/keeprail.toml"
BENCH = "convert"
RAILS = (("0.6 V", "0v6"), ("0.8 V", "0v8"), ("0.9 V", "0v9"), ("1.2 V", "1v2"))
COLUMNS = (("Code", "code_{}", ""), ("Bubbles", "bubbles_{}", ""),
           ("Conversion", "t_conv_{}_ns", " ns"), ("Energy", "energy_{}_pj", " pJ"))
FIGURE = re.compile(r"(\w+)=(\S+)")
ROW = re.compile(r"row (\w+), ([^:]+): (.*)")
MORE = re.compile(r" and \d+ more$")


def spec_figures(config):
    """Row name to figure name, for the rows of the demo's bench."""
    figures = {}
    text = tomllib.loads((ROOT / config).read_text())
    includes = text.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        figures.update(spec_figures(include))
    for row in text.get("spec", []):
        bench, _, figure = row.get("figure", "").partition(".")
        if bench == BENCH:
            figures[row["name"]] = figure
    return figures


def read_output(text, corner):
    """Figures, row verdicts and failed runs from what signoff sim printed."""
    figures, rows, faults, notes = {}, {}, [], []
    label = f"{BENCH} {corner}: "
    for line in text.splitlines():
        if line.startswith(label):
            items = line[len(label):].split(", ")
            if MORE.search(items[-1]):
                notes.append(f"signoff listed only the first {len(items)} figures")
                items[-1] = MORE.sub("", items[-1])
            pairs = [FIGURE.fullmatch(item) for item in items]
            if all(pairs):
                figures.update(pair.groups() for pair in pairs)
            else:
                faults.append(line[len(label):])
        elif match := ROW.fullmatch(line):
            rows[match[1]] = (match[2], match[3])
    return figures, rows, faults, notes


def codes(figures):
    """Code at each rail, None where the bench printed none."""
    found = {}
    for rail, key in RAILS:
        value = figures.get(f"code_{key}")
        try:
            found[rail] = int(float(value))
        except (TypeError, ValueError):
            found[rail] = None
    return found


def table(figures, rows, row_figures):
    """Rail and code table, with a miss marked on its figure."""
    missed = {figure for row, figure in row_figures.items() if rows.get(row, ("",))[0].startswith("missed")}
    shown = [column for column in COLUMNS if any(column[1].format(key) in figures for _, key in RAILS)]
    lines = [["Rail", *(title for title, _, _ in shown)]]
    for rail, key in RAILS:
        cells = [rail]
        for title, pattern, unit in shown:
            name = pattern.format(key)
            value = figures.get(name)
            if value is None:
                cells.append("" if title != "Code" else "none")
            elif value == "none":
                cells.append("none")
            else:
                cells.append(value + unit + " (missed)" * (name in missed))
        lines.append(cells)
    widths = [max(len(line[n]) for line in lines) for n in range(len(lines[0]))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines)


def verdicts(rows):
    """One line a row, as signoff judged it."""
    if not rows:
        return ""
    width = max(len(name) for name in rows)
    return "\n".join(f"{name.ljust(width)}  {status}: {detail}" for name, (status, detail) in rows.items())


def outcome(code, figures, faults):
    """Exit status and reason: 0 only when the circuit converted at every rail."""
    if code is None:
        return 1, "signoff sim did not start"
    if code not in (0, 1):
        return 1, f"signoff sim exited with {code}"
    if faults:
        return 1, "the run failed: " + faults[0]
    missing = [rail for rail, value in codes(figures).items() if value is None]
    if missing:
        return 1, "no code at " + ", ".join(missing)
    return 0, "converted at every rail"


def phase(folder):
    """What the run folder shows of the simulation so far."""
    log = folder / "run.log"
    if not log.exists():
        return "preparing netlists"
    if (folder / "post.log").exists():
        return "measuring the waveforms"
    if (folder / f"{BENCH}.raw").exists():
        return "writing the waveforms"
    text = log.read_text(errors="replace")
    # ngspice prints the simulated time only when norefvalue is unset, and
    # signoff sets it, so a signoff run shows the transient as one step.
    reached = re.findall(r"Reference value\s*:\s*(\S+)", text)
    if reached:
        return f"ngspice at {float(reached[-1]) * 1e9:.0f} ns"
    if "Initial Transient Solution" in text:
        return "ngspice in the transient"
    return "ngspice at the operating point"


def run(corner, out, every):
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "-j", "1", "--out", out]
    folder = ROOT / out / "spec" / BENCH / corner
    print("demo: " + " ".join(command), flush=True)
    try:
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   start_new_session=True)
    except FileNotFoundError:
        return None, "signoff is not on the PATH\n"
    lines = []
    reader = threading.Thread(target=lambda: lines.extend(process.stdout))
    reader.start()
    began = time.monotonic()
    try:
        # report progress every interval
        while True:
            try:
                process.wait(timeout=every)
                break
            except subprocess.TimeoutExpired:
                minutes, seconds = divmod(int(time.monotonic() - began), 60)
                print(f"demo: {minutes}:{seconds:02d} {phase(folder)}", flush=True)
    finally:
        # End signoff and its ngspice together, since a stopped demo would
        # otherwise leave the simulation running on its own.
        if process.poll() is None:
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
    reader.join()
    minutes, seconds = divmod(int(time.monotonic() - began), 60)
    print(f"demo: signoff sim finished after {minutes}:{seconds:02d}", flush=True)
    return process.returncode, "".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/demo", help="signoff's folder for this run, emptied first")
    parser.add_argument("--every", type=float, default=30, help="seconds between progress lines")
    args = parser.parse_args()

    try:
        code, output = run(args.corner, args.out, args.every)
    except KeyboardInterrupt:
        print("demo: stopped, and signoff sim with it", flush=True)
        sys.exit(130)
    figures, rows, faults, notes = read_output(output, args.corner)
    status, reason = outcome(code, figures, faults)

    # print the tables, or what signoff printed when there is no figure
    report = [f"keeprail {BENCH} at {args.corner}", ""]
    if figures:
        report += [table(figures, rows, spec_figures(CONFIG)), ""]
        report += [verdicts(rows), ""] if rows else []
    else:
        report += ["signoff sim printed:", output.rstrip(), ""]
    report += [*notes, f"demo: {reason}", f"demo: logs and tables in {args.out}"]
    print("\n".join(report), flush=True)

    # keep the output beside signoff's own
    folder = ROOT / args.out
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "demo.log").write_text(output + "\n" + "\n".join(report) + "\n")
    sys.exit(status)


if __name__ == "__main__":
    main()
