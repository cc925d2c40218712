#!/usr/bin/env python3
"""keeprail datasheet plots"""
import argparse
import csv
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import keeprail_model as model  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
TEMPS = (-40, 25, 85)
RUN_FOLDER = re.compile(r"(?P<corner>[a-z_]+?)_temp_(?P<temp>-?\d+(?:\.\d+)?)")


class PlotError(Exception):
    pass


def read_run(path):
    """Rail to code of one model run, for each data state."""
    codes = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            try:
                codes.setdefault(int(row["state"]), {})[round(float(row["rail_v"]), 2)] = int(row["code"])
            except (KeyError, TypeError, ValueError):
                raise PlotError(f"{path}: unreadable row {row}") from None
    if sorted(codes) != sorted(model.STATES):
        raise PlotError(f"{path}: expected data states {model.STATES}")
    return codes


def read_runs(folder):
    """Every model run under a signoff sim folder, by corner and temperature."""
    runs = {}
    for path in sorted(pathlib.Path(folder).rglob("transfer.csv")):
        match = RUN_FOLDER.fullmatch(path.parent.name)
        if match:
            runs[match["corner"], round(float(match["temp"]))] = read_run(path)
    missing = [(c, t) for c in CORNERS for t in TEMPS if (c, t) not in runs]
    if missing:
        raise PlotError(f"{folder}: no model run at " + ", ".join(f"{c} {t} C" for c, t in missing))
    return runs


def errors_after_trim(runs, corner, temp, table):
    """Decoded rail minus rail over the error rails, reading 1, with the corner's own trim."""
    trim = model.find_trim(runs[corner, model.TRIM_TEMP][model.TRIM_STATE][model.TRIM_RAIL], table)
    codes = runs[corner, temp][model.TRIM_STATE]
    rails = list(model.ERROR_RAILS)
    return rails, [(model.decode(model.trimmed(codes[rail], trim), table)[0] - rail) * 1e3 for rail in rails]


def plot_codes(runs, path):
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for corner in CORNERS:
        codes = runs[corner, 25][model.TRIM_STATE]
        rails = sorted(codes)
        axes.step(rails, [codes[rail] for rail in rails], where="mid", label=corner)
    axes.set_xlabel("Rail (V)")
    axes.set_ylabel("Code (therm bits set)")
    axes.set_title("Code against rail at 25 C (model)")
    axes.grid(alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_errors(runs, table, path):
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    styles = {-40: "tab:blue", 25: "tab:green", 85: "tab:red"}
    for temp in TEMPS:
        for corner in CORNERS:
            rails, errors = errors_after_trim(runs, corner, temp, table)
            typical = corner == "tt"
            axes.plot(rails, errors, color=styles[temp], linewidth=2 if typical else 0.8,
                      alpha=1 if typical else 0.5, label=f"{temp} C" if typical else None)
    axes.axhline(60, color="black", linestyle="--", linewidth=0.8)
    axes.axhline(-60, color="black", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Rail (V)")
    axes.set_ylabel("Error after trim (mV)")
    axes.set_title("Error after trim at 0.8 V, 25 C (model)", fontsize=11)
    axes.text(0.99, 0.02, "tt bold, other corners thin", transform=axes.transAxes, ha="right", fontsize=8)
    axes.grid(alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("model_runs", help="--out folder of signoff sim's model bench at every corner and temperature")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args()
    try:
        runs = read_runs(args.model_runs)
        table = model.read_decode()
        out = pathlib.Path(args.out)

        # write the two curves
        plot_codes(runs, out / "code_vs_rail.png")
        print(f"plots: wrote {out / 'code_vs_rail.png'}", flush=True)
        plot_errors(runs, table, out / "error_after_trim.png")
        print(f"plots: wrote {out / 'error_after_trim.png'}", flush=True)
    except (PlotError, model.ModelError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
