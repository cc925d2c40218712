"""The hand-written block benches follow the tap plan of ip/gen_taps.py"""
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "ip"))

import gen_taps  # noqa: E402

TAPS = gen_taps.tap_positions()


def compose(text, name):
    """Values of `compose NAME values ...` with its continuation lines."""
    found = re.search(r"^compose %s values(.*?)\n(?!\+)" % name, text, re.S | re.M)
    return [int(word) for word in found.group(1).replace("\n+", " ").split()]


def test_plan_fills_the_bank_and_keeps_the_halt_stage_free():
    assert len(TAPS) == gen_taps.LATCHES_PER_LEAF * gen_taps.LEAVES
    assert TAPS == sorted(set(TAPS))
    assert gen_taps.HALT_STAGE not in TAPS
    assert TAPS[-1] == gen_taps.STAGES - 2
    assert max(b - a for a, b in zip(TAPS, TAPS[1:])) <= gen_taps.LINE_ROWS


def test_line_bench_times_the_planned_stages():
    text = (ROOT / "bench" / "delay_line.sp").read_text()
    assert compose(text, "stage") == TAPS
    groups = compose(text, "group")
    assert len(groups) == len(TAPS)
    # each group of taps is equally spaced, and the halt gate's tap is in none
    for group in set(groups) - {0}:
        stages = [s for s, g in zip(TAPS, groups) if g == group]
        assert len({b - a for a, b in zip(stages, stages[1:])}) == 1
    assert [s for s, g in zip(TAPS, groups) if g == 0] == [gen_taps.HALT_STAGE + 1]


def test_bank_bench_drives_each_tap_with_its_stage_polarity():
    text = (ROOT / "bench" / "capture_bank.sp").read_text()
    cells = dict(re.findall(r"^xt(\d+) tap\d+ pass_\w+ vdd_cap 0 sg13g2_(\w+)_1$", text, re.M))
    assert [cells[str(i)] for i in range(len(TAPS))] == ["inv" if s % 2 else "buf" for s in TAPS]
