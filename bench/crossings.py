#!/usr/bin/env python3
"""keeprail crossings"""
import argparse
import concurrent.futures
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
WHOLE = "signoff/crossings.toml"
EVENTGEN = "signoff/crossings_eventgen.toml"

# Each crossing runs the event generator's own bench and func, the
# shortest bench that holds the start tree, line, stop tree and capture bank.
# The event generator's corners carry their rail in their names.
CROSSINGS = (
    ("slow and cold", {EVENTGEN: ("ss_cold_0v6", ()), WHOLE: ("ss_cold", ())}),
    ("fast and hot at low supply", {EVENTGEN: ("ff_hot_0v6", ()), WHOLE: ("ff_hot", ("--at", "vdd=0.6"))}),
    ("slow transistors, fast passives", {EVENTGEN: ("ss_bcs_0v6", ()), WHOLE: ("ss_bcs", ())}),
    ("fast transistors, slow passives", {EVENTGEN: ("ff_wcs_0v6", ()), WHOLE: ("ff_wcs", ())}),
)
BENCHES = ((EVENTGEN, "eventgen", ("t_eg_1_ns", "trip_min_vdd", "ready_ns")),
           (WHOLE, "func", ("code_1", "code_2", "t_conv_1_ns")))
ROW = re.compile(r"row (\w+), ([^:]+): (.*)")


class Job:
    def __init__(self, title, corner, extra, config, bench, shown):
        self.title, self.corner, self.extra = title, corner, extra
        self.config, self.bench, self.shown = config, bench, shown
        self.out = f"build/crossings/{bench}_{corner}"
        self.code, self.output, self.seconds = None, "", 0.0

    def command(self):
        return ["signoff", "sim", self.config, self.bench, "--corner", self.corner, *self.extra,
                "-j", "1", "--out", self.out]

    def run(self):
        began = time.monotonic()
        try:
            done = subprocess.run(self.command(), cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, text=True)
            self.code, self.output = done.returncode, done.stdout
        except FileNotFoundError:
            self.code, self.output = None, "signoff is not on the PATH"
        self.seconds = time.monotonic() - began
        return self

    def figures(self):
        """Figures that signoff printed for this bench and corner."""
        # signoff labels a line with the bench, the corner and any --at value
        label = " ".join((self.bench, self.corner, *self.extra[1:])) + ": "
        found = {}
        for line in self.output.splitlines():
            if line.startswith(label):
                for item in line[len(label):].split(", "):
                    name, _, value = item.partition("=")
                    found[name] = value
        return found

    def rows(self):
        return [match.groups() for line in self.output.splitlines() if (match := ROW.fullmatch(line))]

    def verdict(self):
        """Errors, or why the run gave none."""
        if self.code not in (0, 1):
            return f"run failed (exit {self.code})"
        errors = self.figures().get("errors")
        if errors is None:
            return "no error count"
        return f"{errors} errors"


def table(jobs):
    lines = [["Crossing", "Corner", "Bench", "Result", "Figures", "Run"]]
    for job in jobs:
        figures = job.figures()
        shown = ", ".join(f"{name}={figures[name]}" for name in job.shown if name in figures)
        lines.append([job.title, job.corner + " ".join(("",) + job.extra[1:]), job.bench, job.verdict(),
                      shown, f"{job.seconds / 60:.0f} min"])
    widths = [max(len(line[n]) for line in lines) for n in range(len(lines[0]))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4, help="parallel signoff sim runs, one core each")
    parser.add_argument("--every", type=float, default=60, help="seconds between progress lines")
    args = parser.parse_args()

    jobs = [Job(title, *corners[config], config, bench, shown)
            for title, corners in CROSSINGS for config, bench, shown in BENCHES]
    # start the short benches first, so that their results show early
    order = sorted(jobs, key=lambda job: job.bench != "eventgen")
    began = time.monotonic()
    finished = []

    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        pending = {pool.submit(job.run): job for job in order}
        for job in order:
            print("crossings: " + " ".join(job.command()), flush=True)
        while pending:
            done, _ = concurrent.futures.wait(pending, timeout=args.every,
                                              return_when=concurrent.futures.FIRST_COMPLETED)
            for future in done:
                pending.pop(future)
                job = future.result()
                finished.append(job)
                print(f"crossings: {job.bench} at {job.corner}: {job.verdict()} after {job.seconds / 60:.1f} min",
                      flush=True)
            if not done:
                minutes = (time.monotonic() - began) / 60
                print(f"crossings: {minutes:.0f} min, {len(finished)} of {len(jobs)} runs done", flush=True)

    # write the table beside the runs
    report = ["keeprail crossings", "", table(jobs), ""]
    for job in jobs:
        for name, status, detail in job.rows():
            report.append(f"{job.bench} {job.corner}: row {name} {status}: {detail}")
    text = "\n".join(report) + "\n"
    folder = ROOT / "build" / "crossings"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "summary.txt").write_text(text)
    for job in jobs:
        (ROOT / job.out).mkdir(parents=True, exist_ok=True)
        (ROOT / job.out / "sim.log").write_text(job.output)
    print(text + "crossings: table in build/crossings/summary.txt", flush=True)

    # fail only when a run gave no error count
    broken = [job for job in jobs if not job.verdict().endswith(" errors")]
    sys.exit(1 if broken else 0)


if __name__ == "__main__":
    main()
