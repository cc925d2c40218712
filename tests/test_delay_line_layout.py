"""Delay line layout tests"""
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import capture_bank  # noqa: E402
import delay_line  # noqa: E402
import eg_control  # noqa: E402


# ports and placement

def test_ports_and_cells_follow_the_schematic():
    ports, instances = eg_control.read_subckts(ROOT / "ip" / "delay_line.sp")["delay_line"]
    assert delay_line.PORTS == ports

    stages = {int(words[0][2:]): words[-1] for words in instances if words[0].startswith("xs")}
    dummies = [words for words in instances if words[0].startswith("xd")]
    assert sorted(delay_line.SITES) == sorted(stages) == list(range(1, delay_line.STAGES + 1))
    assert [k for k, cell in stages.items() if cell == "line_gate"] == [delay_line.HALT_STAGE + 1]
    assert len(delay_line.dummies()) == len(dummies)

    # every site of the array holds exactly one stage or dummy
    taken = list(delay_line.SITES.values()) + delay_line.dummies()
    columns = delay_line.LAST_COLUMN - delay_line.FIRST_COLUMN + 1
    assert len(set(taken)) == len(taken) == delay_line.LINE_ROWS * columns
    for row in range(delay_line.LINE_ROWS):
        for column in (delay_line.FIRST_COLUMN, delay_line.LAST_COLUMN):
            assert (row, column) in delay_line.dummies()


# taps and links

def test_tap_pins_sit_over_the_bank_pins():
    pins = delay_line.pins()
    assert [name for name, _, _ in pins] == ["tap%d" % i for i in range(len(delay_line.TAPS))]
    assert delay_line.PITCH == capture_bank.PITCH
    assert len({y for _, _, y in pins}) == 1
    for i, (_, x, _) in enumerate(pins):
        assert x == pytest.approx(i * capture_bank.PITCH + delay_line.BANK_TAP_X)
    assert all(delay_line.SITES[stage][0] == delay_line.TOP for stage in delay_line.TAPS)


def test_bank_layout_has_its_tap_pins_there(tmp_path):
    gds = tmp_path / "capture_bank.gds"
    subprocess.run([sys.executable, str(ROOT / "layout" / "capture_bank.py"), "--out", str(gds)],
                   cwd=ROOT, check=True)
    import klayout.db as pya
    layout = pya.Layout()
    layout.read(str(gds))
    found = {}
    for index in layout.layer_indexes():
        for shape in layout.top_cell().shapes(index).each():
            if shape.is_text() and shape.text.string.startswith("tap"):
                found[shape.text.string] = shape.text.x * layout.dbu
    print("bank tap pins read from %s: %d" % (gds, len(found)))
    for name, x, _ in delay_line.pins():
        assert found[name] == pytest.approx(x, abs=0.005), name


def test_tapped_links_are_equal():
    kinds, lengths = set(), set()
    for stage in delay_line.TAPS:
        if stage == delay_line.STAGES:
            continue
        kind, _, path = delay_line.link(stage)
        kinds.add(kind)
        lengths.add(round(delay_line.length(path), 6))
    print("tapped links: %s, %s um" % (sorted(kinds), sorted(lengths)))
    assert kinds == {"down", "right"}
    assert len(lengths) == 1
    for stage in range(1, delay_line.STAGES):
        delay_line.link(stage)
