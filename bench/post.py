#!/usr/bin/env python3
"""keeprail testbench figures"""
import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "ip"))

import measure  # noqa: E402
from gen_taps import LEAVES, reference_taps, tap_positions  # noqa: E402

BLOCKS = ("start", "eg", "line", "stop", "cap")
RAILS = (0.6, 0.8, 0.9, 1.2)
# the last conversion only times the stop tree at the top of the range
EXTRA_RAILS = (1.32,)


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    return pathlib.Path(folder)


def print_misses(errors):
    for line in errors:
        print(f"miss: {line}")
    print(f"errors = {len(errors)}")


def rail_of(waves):
    return float(measure.signal(waves, "v(vdd)")[-1])


# func

def func(folder):
    waves = measure.read_raw(folder / "func.raw")
    vdd = float(os.environ.get("SIGNOFF_VDD") or rail_of(waves))
    errors, codes, found = measure.func_errors(waves, vdd)
    for n, code in enumerate(codes):
        print(f"code_{n + 1} = {code if code is not None else 'none'}")
    for n, conv in enumerate(found):
        if conv["done_rise"] is not None:
            print(f"t_conv_{n + 1}_ns = {(conv['done_rise'] - conv['start']) * 1e9:.4g}")
    print_misses(errors)


# convert

def convert(folder):
    waves = measure.read_raw(folder / "convert.raw")
    time = measure.signal(waves, "time")
    vdd = measure.signal(waves, "v(vdd)")
    start, done = measure.signal(waves, "v(start)"), measure.signal(waves, "v(done)")
    bank = measure.therm_bits(waves)

    # normalise each edge to the rail at that moment
    level = 0.5 * vdd
    released = measure.reset_release(time, measure.signal(waves, "v(rst_n)") - level, 0.0)
    found = measure.conversions(time, start - level, done - level, 0.0, after=released)
    if len(found) != len(RAILS + EXTRA_RAILS):
        raise measure.MeasureError(f"{len(found)} conversions, expected {len(RAILS + EXTRA_RAILS)}")
    codes = {}
    times = {}
    settle = -float("inf")
    for rail, conv in zip(RAILS + EXTRA_RAILS, found):
        if conv["done_rise"] is None or conv["done_fall"] is None:
            raise measure.MeasureError(f"conversion at {rail} V did not finish")
        when = measure.sample_time(conv)
        here = measure.value_at(time, vdd, when)
        if abs(here - rail) > 0.02:
            raise measure.MeasureError(f"rail reads {here:.3f} V during the {rail} V conversion")
        bits = measure.sample_bits(time, bank, when, here / 2)
        tag = str(rail).replace('.', 'v')
        print(f"code_{tag} = {measure.code_of(bits)}")
        print(f"bubbles_{tag} = {measure.bubbles(bits)}")
        skew, gap, stage = leaf_timing(waves, time, conv, here / 2)
        print(f"t_stage_{tag}_ps = {stage * 1e12:.4g}")
        print(f"leaf_skew_stages_{tag} = {skew / stage:.3g}")
        print(f"clk_gap_stages_{tag} = {gap / stage:.3g}")
        if rail in EXTRA_RAILS:
            continue
        codes[rail] = measure.code_of(bits)
        times[rail] = conv["done_rise"] - conv["start"]
        settle = max(settle, measure.settle_time(time, bank, here / 2, conv["start"], when, conv["done_rise"]))
    print(f"t_settle_ns = {settle * 1e9:.4g}")
    print(f"order_margin = {measure.order_margin(codes)}")
    print(f"mean_step_mv = {measure.mean_step_mv(codes[0.6], codes[0.9]):.4g}")
    print(f"t_conv_0v6_ns = {times[0.6] * 1e9:.4g}")
    print(f"t_conv_1v2_ns = {times[1.2] * 1e9:.4g}")

    # one whole start cycle at 1.2 V, up to just before the rail steps to 1.32 V
    last = found[RAILS.index(1.2)]
    t0 = last["start"] - 1e-9
    t1 = min(last["done_fall"] + 19e-9, float(time[-1]))
    if abs(measure.value_at(time, vdd, t1) - 1.2) > 0.01:
        raise measure.MeasureError("the rail moved inside the 1.2 V start cycle")
    total = 0.0
    energy = 0.0
    for block in BLOCKS:
        current = measure.signal(waves, f"i(vm{block})")
        q = measure.charge(time, current, t0, t1)
        total += q
        energy += measure.charge(time, current * vdd, t0, t1)
        print(f"charge_{block}_1v2_pc = {q * 1e12:.4g}")
    print(f"charge_total_1v2_pc = {total * 1e12:.4g}")
    print(f"energy_1v2_pj = {energy * 1e12:.4g}")


def leaf_timing(waves, time, conv, level):
    """Leaf skew, clk-clkb gap and the line's stage delay in one conversion, in seconds."""
    rises, falls = [], []
    for leaf in range(LEAVES):
        rises.append(measure.first_edge(time, measure.signal(waves, f"v(xdut.clk{leaf})"), level, True,
                                        conv["start"], conv["done_rise"]))
        falls.append(measure.first_edge(time, measure.signal(waves, f"v(xdut.clkb{leaf})"), level, False,
                                        conv["start"], conv["done_rise"]))
    skew, gap = measure.leaf_spread(rises, falls)

    # time a stage between two taps of the same polarity, which the edge always reaches
    taps = tap_positions()
    low, high = reference_taps(taps)
    rising = taps[low] % 2 == 0
    arrivals = [measure.first_edge(time, measure.signal(waves, f"v(xdut.tap{index})"), level, rising,
                                   conv["start"], conv["done_fall"]) for index in (low, high)]
    stage = measure.stage_delay(arrivals[0], arrivals[1], taps[high] - taps[low])
    return skew, gap, stage


# mismatch

def mismatch(folder):
    import sweeps

    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise measure.MeasureError("SIGNOFF_CORNER is not set")
    values = {}
    for line in (folder / "run.log").read_text().splitlines():
        fields = line.replace("=", " = ").split()
        if len(fields) >= 3 and fields[1] == "=" and fields[0] in ("t_eg", "t_ten"):
            try:
                values[fields[0]] = float(fields[2])
            except ValueError:
                raise measure.MeasureError(f"{fields[0]} failed in run.log") from None
    if set(values) != {"t_eg", "t_ten"}:
        raise measure.MeasureError("t_eg or t_ten missing from run.log")
    t_stage = values["t_ten"] / 10
    count = values["t_eg"] / t_stage
    print(f"t_stage_ps = {t_stage * 1e12:.5g}")
    try:
        curve = sweeps.read_transfer()[corner]
    except sweeps.TableError as err:
        raise measure.MeasureError(str(err)) from None
    except KeyError:
        raise measure.MeasureError(f"corner {corner} missing from the transfer table") from None
    rail = measure.decode_rail(count, curve.vdd, curve.count)
    print(f"count = {count:.5g}")
    print(f"rail_read_mv = {rail * 1e3:.5g}")


# reset recovery

def recover(folder):
    waves = measure.read_raw(folder / "recover.raw")
    vdd = rail_of(waves)
    time = measure.signal(waves, "time")
    rst_n = measure.signal(waves, "v(rst_n)")
    falls = measure.crossings(time, rst_n, vdd / 2, False)
    rises = measure.crossings(time, rst_n, vdd / 2, True)
    if falls.size < 1 or rises.size < 2:
        raise measure.MeasureError("rst_n did not fall and rise again after power-up")
    errors, codes = measure.recovery_errors(waves, vdd, float(falls[-1]), float(rises[-1]))
    for n, code in enumerate(codes):
        print(f"code_{n + 1} = {code}")
    print_misses(errors)


# event generator

def eventgen(folder):
    waves = measure.read_raw(folder / "eventgen.raw")
    time = measure.signal(waves, "time")
    vdd = rail_of(waves)
    level = vdd / 2
    go, stop = measure.signal(waves, "v(go)"), measure.signal(waves, "v(stop)")
    rbit = measure.signal(waves, "v(rbit)")
    bl, blb = measure.signal(waves, "v(xeg.xcore.bl)"), measure.signal(waves, "v(xeg.xcore.blb)")
    q, qb = measure.signal(waves, "v(xeg.xcore.q)"), measure.signal(waves, "v(xeg.xcore.qb)")
    wl, wen = measure.signal(waves, "v(xeg.wl)"), measure.signal(waves, "v(xeg.wen)")
    rdd = measure.signal(waves, "v(xeg.xctl.rdd)")
    released = measure.reset_release(time, measure.signal(waves, "v(rst_n)"), level)
    found = measure.conversions(time, go, stop, level, after=released)
    report = measure.eventgen_cycles(time, vdd, found, rbit, bl, blb, wl, rdd)
    release = measure.reset_settled(time, vdd, released, found[0]["start"] if found else float(time[-1]),
                                    bl, blb, q, qb, wl, wen)
    for n, cycle in enumerate(report["cycles"]):
        print(f"t_eg_{n + 1}_ns = {cycle['t_eg'] * 1e9:.5g}")
    if len(report["cycles"]) >= 2:
        print(f"t_eg_skew_pct = {measure.data_skew_pct([cycle['t_eg'] for cycle in report['cycles']]):.3g}")
    for name in ("trip_min_vdd", "trip_max_vdd", "cut_min_vdd", "read_start_vdd", "read_share"):
        if report[name] is not None:
            print(f"{name} = {report[name]:.4g}")
    print(f"release_ns = {release['settled'] * 1e9:.4g}")
    ready = measure.crossings(time, measure.signal(waves, "v(ready)"), level, True)
    ready = ready[ready > released]
    if ready.size == 0:
        raise measure.MeasureError("ready never rose after reset")
    print(f"ready_ns = {(ready[0] - released) * 1e9:.4g}")
    print(f"release_dip_vdd = {release['dip']:.4g}")
    if len(found) >= 2:
        q = measure.charge(time, measure.signal(waves, "i(vmeg)"), found[-2]["start"], found[-1]["start"])
        print(f"charge_cycle_pc = {q * 1e12:.4g}")
    print_misses(report["errors"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("func", "convert", "mismatch", "eventgen", "recover"))
    args = parser.parse_args()
    try:
        globals()[args.bench](run_dir())
    except measure.MeasureError as err:
        print(f"{args.bench}: {err}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
