"""Event generator control layout tests"""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import eg_control  # noqa: E402


# ports

def test_ports_follow_the_schematic():
    assert eg_control.PORTS == eg_control.read_subckts(ROOT / "ip" / "eg_control.sp")["eg_control"][0]


# placement

def test_every_device_is_placed_once():
    instances = eg_control.control_netlist()
    _, groups = eg_control.plan(instances)
    wanted = sorted(id(device) for _, _, devices in instances for device in devices)
    placed = sorted(id(item.device) for _, _, members in groups for _, item in members)
    assert len(wanted) == 196
    assert placed == wanted


def test_no_column_carries_two_nets():
    floor, _ = eg_control.plan(eg_control.control_netlist())
    for column, net in floor.parts["n"].items():
        assert floor.parts["p"].get(column, net) == net, column
