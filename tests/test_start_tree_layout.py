"""Start tree layout tests"""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import eg_control  # noqa: E402
import start_tree  # noqa: E402


# ports

def test_ports_follow_the_schematic():
    assert start_tree.PORTS == eg_control.read_subckts(ROOT / "ip" / "start_tree.sp")["start_tree"][0]


# placement

def test_every_device_is_placed_once_on_its_own_nets():
    wanted = start_tree.netlist()
    placed = start_tree.plan()
    keys = sorted((item.device.instance, item.device.name) for item in placed)
    assert len(wanted) == 26
    assert keys == sorted(wanted)
    for item in placed:
        device = item.device
        assert set(item.nets) == {device.drain, device.source}, (device.instance, device.name)


def test_branches_are_mirrored():
    placed = start_tree.plan()
    right = {(item.device.instance[2:], item.device.name): item
             for item in placed if item.side == "r"}
    left = {(item.device.instance[2:], item.device.name): item
            for item in placed if item.side == "l" and not item.device.instance.startswith("xdum")}
    assert sorted(right) == sorted(left)
    rename = {"launch": "launch", "go_n": "line_n", "go": "line_in", "vss": "vss", "vdd": "vdd"}
    for key, item in right.items():
        other = left[key]
        assert (item.column, item.pad, item.lifted) == (other.column, other.pad, other.lifted), key
        assert [rename[net] for net in item.nets] == other.nets, key
        assert rename[item.device.gate] == other.device.gate, key
        assert (item.device.w, item.device.l, item.device.ng) == (other.device.w, other.device.l, other.device.ng)


def test_dummies_sit_beyond_line_in_and_inside_the_pins():
    placed = start_tree.plan()
    dummies = [item for item in placed if item.device.instance.startswith("xdum")]
    assert sorted({item.device.instance for item in dummies}) == ["xdum", "xdum2", "xdum3"]
    output = max(column for item in placed if item.side == "l" and item.device.instance == "xb2"
                 for column, _ in item.strips())
    for item in dummies:
        assert item.side == "l"
        assert item.device.gate == "line_in"
        spots = [column for column, _ in item.strips()] + [item.pad]
        assert output < min(spots) and max(spots) < start_tree.EDGE, item.device.instance
        assert start_tree.STRAP not in spots, item.device.instance
