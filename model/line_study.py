# keeprail line study

import argparse
import itertools
import math
import pathlib
import sys
import time
from dataclasses import dataclass

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "ip"))

import sweeps  # noqa: E402
from gen_taps import junction, tap_positions  # noqa: E402

STUDY_DIR = ROOT / "build" / "line_study"
RAILS = (0.6, 0.7, 0.8, 0.9, 1.0, 1.2, 1.32)
LOW_RAILS = (0.6, 0.7, 0.8, 0.9)
TRIM_RAILS = (0.6, 0.7, 0.8, 0.9, 1.0)
TRIM_RAIL = 0.8
STEP_AIM = 24e-3
STEP_LIMIT = 30e-3
TAPS_ABOVE = 4
TAPS_BELOW = 4
SEARCH_STAGES = 1000
RATIOS = tuple(round(1.0 + 0.0025 * k, 4) for k in range(41))
LATCH_CLOCKS = 96

# conversion limits and shares
ENERGY_LIMIT = 6e-12
EG_TREES_ENERGY = 3.5e-12
TIME_LIMIT_LOW = 1e-6
TIME_LIMIT_HIGH = 20e-9
IDLE_SHARE = 0.96e-6

CORNERS = [sweeps.sweep_corner(p, t) for p, t in itertools.product(sweeps.SWEEP_PROCESSES, sweeps.SWEEP_TEMPS)]


@dataclass(frozen=True)
class Candidate:
    name: str
    title: str
    nmos: tuple
    pmos: tuple
    load_um: float = 0.0
    stage_scale: float = 1.0
    from_ip: bool = False

    def sizes(self):
        text = f"nMOS {self.nmos[0]:g}/{self.nmos[1]:g} um, pMOS {self.pmos[0]:g}/{self.pmos[1]:g} um"
        if self.load_um:
            text += f", cap_cmim {self.load_um:g} x {self.load_um:g} um"
        return text

    def stage_file(self):
        if self.from_ip:
            return sweeps.IP / "delay_line.sp"
        (nw, nl), (pw, pl) = self.nmos, self.pmos
        text = (
            f"* line stage {self.name}\n"
            ".subckt line_stage a y vdd vss\n"
            f"xn y a vss vss sg13_lv_nmos w={nw:.2f}u l={nl:.2f}u {junction(nw)}\n"
            f"xp y a vdd vdd sg13_lv_pmos w={pw:.2f}u l={pl:.2f}u {junction(pw)}\n"
            + (f"xload y vss cap_cmim w={self.load_um:.2f}u l={self.load_um:.2f}u\n" if self.load_um else "")
            + ".ends line_stage\n"
        )
        path = STUDY_DIR / "stages" / f"{self.name}.sp"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        return path


# The baseline is the stage in ip/delay_line.sp; its sizes are repeated here for the tables.
CANDIDATES = (
    Candidate("a", "long nMOS, nMOS-limited (present line)", (0.30, 2.00), (0.60, 0.13), from_ip=True),
    Candidate("b", "long pMOS, pMOS-limited", (0.30, 0.13), (0.30, 4.00), stage_scale=8.0),
    Candidate("c", "short nMOS with MIM load", (0.15, 0.25), (0.60, 0.13), load_um=2.0, stage_scale=0.5),
)


# simulate the event generator and the stages

def simulate(candidates, jobs, reuse):
    base = STUDY_DIR / "runs"
    work = [sweeps.Job("eg", corner, vdd, base, reuse=reuse) for corner in CORNERS for vdd in RAILS]
    for candidate in candidates:
        deck = candidate.stage_file()
        work += [sweeps.Job("line", corner, vdd, base, label=f"line_{candidate.name}", deck_file=deck,
                            stage_scale=candidate.stage_scale, reuse=reuse) for corner in CORNERS for vdd in RAILS]
    print(f"line study: {len(work)} runs on {jobs} jobs, candidates {', '.join(c.name for c in candidates)}",
          flush=True)
    results, failures = sweeps.run_jobs(work, jobs)
    if failures:
        raise sweeps.RunError(f"{len(failures)} runs failed, the first: {failures[0]}")
    for candidate in candidates:
        sweeps.write_sweep_csv(results, RAILS, STUDY_DIR / candidate.name, line_kind=f"line_{candidate.name}")
    return results


# choose a tap plan

def counts(eg, line, taps, stages):
    found = {}
    for corner in CORNERS:
        for vdd in RAILS:
            key = (corner.name, vdd)
            found[key] = sweeps.line_count(eg[key]["t_eg"], line[key], taps, stages)
    return found


def mean_steps(found):
    """Mean code step between 0.6 and 0.9 V for each corner; infinite if the code does not move."""
    steps = {}
    for corner in CORNERS:
        spread = found[corner.name, 0.6][1] - found[corner.name, 0.9][1]
        steps[corner.name] = 0.3 / spread if spread > 0 else math.inf
    return steps


def unit_run(taps):
    last = taps[0]
    for tap in taps[1:]:
        if tap != last + 1:
            break
        last = tap
    return last


def choose_plan(eg, line):
    """First tap, ratio and stages: the largest ratio that keeps every corner's mean step within the aim."""
    unbounded = tuple(range(1, SEARCH_STAGES - 1))
    reached = counts(eg, line, unbounded, SEARCH_STAGES)
    least = min(value[0] for value in reached.values())
    first = max(2, int(math.floor(least)) - TAPS_BELOW)

    chosen = None
    for ratio in RATIOS:
        taps = tap_positions(SEARCH_STAGES, first, first, ratio)
        worst = max(mean_steps(counts(eg, line, taps, SEARCH_STAGES)).values())
        if worst <= STEP_AIM or chosen is None:
            chosen = (ratio, worst)
        if worst > STEP_AIM:
            break
    ratio = chosen[0]

    # size the line above the slowest corner
    taps = tap_positions(SEARCH_STAGES, first, first, ratio)
    found = counts(eg, line, taps, SEARCH_STAGES)
    largest = max(found[corner.name, 0.6][0] for corner in CORNERS)
    above = [tap for tap in taps if tap > largest]
    if len(above) < TAPS_ABOVE:
        raise sweeps.RunError(f"no room for {TAPS_ABOVE} taps above a count of {largest:.1f}")
    stages = above[TAPS_ABOVE - 1] + 2
    taps = tap_positions(stages, first, first, ratio)
    return first, ratio, stages, taps


# score a candidate

def slope(found, name):
    return np.polyfit(LOW_RAILS, [math.log(found[name, v][0]) for v in LOW_RAILS], 1)[0]


def trim_errors(found):
    """Worst |V_decoded - V| per corner after a trim at 25 C and TRIM_RAIL, decoding through tt at 25 C."""
    rails = np.array(RAILS)
    curve = np.array([math.log(found["tt_25", v][0]) for v in RAILS])
    errors = {}
    for process in sweeps.SWEEP_PROCESSES:
        offset = math.log(found["tt_25", TRIM_RAIL][0]) - math.log(found[f"{process}_25", TRIM_RAIL][0])
        for temp in sweeps.SWEEP_TEMPS:
            name = f"{process}_{temp}"
            worst = 0.0
            for vdd in TRIM_RAILS:
                decoded, _ = sweeps.decode_rail(math.log(found[name, vdd][0]) + offset, rails, curve)
                worst = max(worst, abs(decoded - vdd))
            errors[name] = worst
    return errors


def tail_time(line, taps, stages):
    return float(np.sum(sweeps.stage_delays(line, taps, stages)))


def score(candidate, eg, line):
    first, ratio, stages, taps = choose_plan(eg, line)
    found = counts(eg, line, taps, stages)
    steps = mean_steps(found)
    errors = trim_errors(found)
    slopes = {corner.name: slope(found, corner.name) for corner in CORNERS}
    tapped = len(taps)

    # energy at tt, 1.2 V
    point = line["tt_25", 1.2]
    e_line = 1.2 * (point["q_untapped"] * (stages - tapped) + point["q_tapped"] * tapped)
    e_latch = 1.2 * point["q_latch"] * tapped
    e_eg = eg["tt_25", 1.2]["e_eg"]

    # conversion time, worst corner
    conversion = {}
    for vdd in (0.6, 1.2):
        conversion[vdd] = max(max(eg[c.name, vdd]["t_eg"], tail_time(line[c.name, vdd], taps, stages))
                              for c in CORNERS)

    # idle at ff, 85 C, 1.32 V
    point = line["ff_85", 1.32]
    idle = point["i_untapped"] * (stages - tapped) + (point["i_tapped"] + point["i_latch"]) * tapped

    largest_name = max(CORNERS, key=lambda c: found[c.name, 0.6][0]).name
    return {
        "candidate": candidate,
        "first": first,
        "unit": unit_run(taps),
        "ratio": ratio,
        "stages": stages,
        "taps": taps,
        "found": found,
        "steps": steps,
        "worst_step": max(steps.values()),
        "errors": errors,
        "worst_error": max(errors.values()),
        "tt_error": max(errors[f"tt_{t}"] for t in sweeps.SWEEP_TEMPS),
        "slopes": slopes,
        "least_slope": min(abs(s) for s in slopes.values()),
        "largest": found[largest_name, 0.6][0],
        "largest_name": largest_name,
        "smallest": min(value[0] for value in found.values()),
        "e_line": e_line,
        "e_latch": e_latch,
        "e_eg": e_eg,
        "e_total": EG_TREES_ENERGY + e_line + e_latch,
        "t_low": conversion[0.6],
        "t_high": conversion[1.2],
        "idle": idle,
    }


def meets(result):
    return {
        "step": result["worst_step"] <= STEP_LIMIT,
        "length": result["largest"] <= 200 and len(result["taps"]) <= LATCH_CLOCKS,
        "time": result["t_low"] <= TIME_LIMIT_LOW and result["t_high"] <= TIME_LIMIT_HIGH,
        "energy": result["e_total"] <= ENERGY_LIMIT,
        "idle": result["idle"] <= IDLE_SHARE,
    }


# write the tables

def summary_table(scored):
    rows = []
    for result in scored:
        c = result["candidate"]
        passed = meets(result)
        rows.append([
            c.name, c.sizes(),
            f"{result['worst_error'] * 1e3:.0f}", f"{result['tt_error'] * 1e3:.0f}",
            f"{result['least_slope']:.2f}",
            f"{result['ratio']:.4g}", str(len(result["taps"])), f"{result['worst_step'] * 1e3:.1f}",
            f"{result['largest']:.0f}", str(result["stages"]),
            f"{result['e_line'] * 1e12:.2f}", f"{result['e_latch'] * 1e12:.2f}", f"{result['e_total'] * 1e12:.2f}",
            f"{result['t_low'] * 1e9:.0f}", f"{result['t_high'] * 1e9:.1f}",
            f"{result['idle'] * 1e6:.3f}",
            ", ".join(name for name, ok in passed.items() if not ok) or "none",
        ])
    header = ["line", "stage", "error (mV)", "tt error (mV)", "least slope (1/V)", "ratio", "taps",
              "step (mV)", "N 0.6 V", "stages", "E line (pJ)", "E latches (pJ)", "E total (pJ)",
              "t 0.6 V (ns)", "t 1.2 V (ns)", "idle (uA)", "misses"]
    return sweeps.rst_table(header, rows)


def candidate_section(result):
    c = result["candidate"]
    found = result["found"]
    title = f"Line {c.name}: {c.title}"
    out = [f"{title}\n{'-' * len(title)}\n\n"]
    out.append(f"Stage {c.sizes()}. Tap plan: first tap {result['first']}, every stage up to "
               f"{result['unit']}, then ratio {result['ratio']:.4g} up to stage {result['taps'][-1]} "
               f"of {result['stages']} ({len(result['taps'])} taps).\n\n")

    # count along the line
    rows = []
    for corner in CORNERS:
        process, temp = corner.name.split("_")
        rows.append([process, temp] + [f"{found[corner.name, v][0]:.1f}" for v in RAILS])
    out.append(sweeps.rst_table(["corner", "T (C)"] + [f"{sweeps.rail(v)} V" for v in RAILS], rows))
    out.append("\nStages passed in t_eg along this line.\n\n")

    # code, slope, step and error
    rows = []
    for corner in CORNERS:
        process, temp = corner.name.split("_")
        name = corner.name
        rows.append([process, temp] + [str(found[name, v][1]) for v in (0.6, 0.9, 1.32)]
                    + [f"{result['slopes'][name]:.2f}", f"{result['steps'][name] * 1e3:.1f}",
                       f"{result['errors'][name] * 1e3:.0f}"])
    out.append(sweeps.rst_table(["corner", "T (C)", "code 0.60 V", "code 0.90 V", "code 1.32 V",
                                 "d ln N/dV", "mean step (mV)", "error (mV)"], rows))
    out.append("\nError: worst |V_decoded - V| over 0.60 to 1.00 V after the trim at 25 C and 0.80 V.\n\n")
    return "".join(out)


def report(scored, seconds):
    best = recommend(scored)
    out = ["keeprail line study\n===================\n\n",
           "Made by ``python3 model/line_study.py --jobs 4``. Every figure comes from ngspice runs of the\n"
           "kit's devices: the event generator in ip/eventgen.sp (C_BL unchanged, 20 x 20 um) and each\n"
           "candidate stage in a tapped and an untapped chain.\n\n"]
    title = "Attempts"
    out.append(f"{title}\n{'-' * len(title)}\n\n")
    out.append(summary_table(scored))
    out.append(
        "\nError is the worst |V_decoded - V| over 0.60 to 1.00 V at all five process corners and three\n"
        "temperatures, after a trim of ln N at 25 C and 0.80 V per process corner and a decode through the\n"
        "tt 25 C curve; tt error is the same at tt alone. Least slope is the least |d ln N/dV| fitted over\n"
        "0.60 to 0.90 V. Ratio is the largest that keeps the worst corner's mean step from 0.60 to 0.90 V\n"
        f"within {STEP_AIM * 1e3:.0f} mV, or 1 if none does, and step is that worst mean step. N 0.6 V is\n"
        f"the largest count at 0.60 V, and the line ends two stages past the {TAPS_ABOVE}th tap above it.\n"
        f"E total adds {EG_TREES_ENERGY * 1e12:.1f} pJ for the event generator, stop tree and start tree\n"
        "to the line and latch charge at tt, 1.2 V, metered over an edge out and back through every\n"
        "stage. Times are the longer of t_eg and the arrival at the line's end at the worst corner.\n"
        "Idle is the line and latch leakage at ff, 85 C, 1.32 V.\n\n")
    if best:
        out.append(f"Recommended: line {best['candidate'].name}.\n\n")
    else:
        out.append("No candidate meets the step, time, energy and idle limits together.\n\n")
    out += [candidate_section(result) for result in scored]
    out.append(f"The study took {seconds:.0f} s.\n")
    return "".join(out)


def recommend(scored):
    passing = [r for r in scored if all(meets(r).values())]
    return min(passing, key=lambda r: r["worst_error"]) if passing else None


def main():
    parser = argparse.ArgumentParser(description="keeprail delay line candidates against the event generator")
    parser.add_argument("--jobs", type=int, default=4, help="parallel ngspice runs")
    parser.add_argument("--only", action="append", choices=[c.name for c in CANDIDATES],
                        help="run one candidate only (repeatable)")
    parser.add_argument("--reuse", action="store_true",
                        help="keep finished runs whose deck is unchanged (ip/ files are not compared)")
    args = parser.parse_args()
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    candidates = [c for c in CANDIDATES if not args.only or c.name in args.only]
    start = time.monotonic()
    try:
        results = simulate(candidates, args.jobs, args.reuse)
        eg = {(c.name, v): results[("eg", c.name, v)] for c in CORNERS for v in RAILS}
        scored = []
        for candidate in candidates:
            line = {(c.name, v): results[(f"line_{candidate.name}", c.name, v)] for c in CORNERS for v in RAILS}
            print(f"scoring line {candidate.name}", flush=True)
            scored.append(score(candidate, eg, line))
    except sweeps.RunError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    path = STUDY_DIR / "line_study.rst"
    seconds = time.monotonic() - start
    path.write_text(report(scored, seconds))
    (ROOT / "build" / "line_study.rst").write_text(path.read_text())
    print(summary_table(scored))
    best = recommend(scored)
    if best:
        print(f"recommended: line {best['candidate'].name}, {best['candidate'].sizes()}, {best['stages']} stages, "
              f"first tap {best['first']}, unit taps to {best['unit']}, ratio {best['ratio']:.4g}")
    else:
        print("no candidate meets every limit")
    print(f"wrote {ROOT / 'build' / 'line_study.rst'} in {seconds:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
