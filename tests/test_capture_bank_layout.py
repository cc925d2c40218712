"""Capture bank layout tests"""
import collections
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import capture_bank  # noqa: E402


# ports

def test_ports_follow_the_schematic():
    subckts = capture_bank.schematic()
    plan = capture_bank.bank_plan()
    assert subckts["capture_bank"][0] == capture_bank.bank_ports(len(plan))
    for variant in capture_bank.VARIANTS:
        assert subckts[variant][0] == capture_bank.LATCH_PORTS


# devices

def test_every_device_is_placed_once():
    subckts = capture_bank.schematic()
    placed = collections.Counter(name for _, devices in capture_bank.CHAINS.values() for name, _ in devices)
    assert all(count == 1 for count in placed.values())
    for variant in capture_bank.VARIANTS:
        devices = capture_bank.sizes(subckts[variant][1])
        assert sorted(placed) == sorted(devices)
        for name, (row, gate, strips) in capture_bank.planned_devices(variant).items():
            kind, _, _, drain, gate_net, source = devices[name]
            assert kind[0] == row, name
            assert gate_net == gate, name
            assert sorted((drain, source)) == sorted(strips), name
    capture_bank.check_latches(subckts)


def test_variants_differ_only_in_the_buffer_input():
    true = capture_bank.planned_devices("capture_latch")
    inverting = capture_bank.planned_devices("capture_latch_inv")
    differ = sorted(name for name in true if true[name] != inverting[name])
    assert differ == ["on", "op"]
    assert {true[name][1] for name in differ} == {"x"}
    assert {inverting[name][1] for name in differ} == {"y"}


# bank

def test_latches_follow_the_tap_plan():
    plan = capture_bank.bank_plan()
    capture_bank.check_bank(capture_bank.schematic(), plan)
    assert [i for i, _, _, _ in plan] == list(range(64))
    leaves = [leaf for _, _, _, leaf in plan]
    assert leaves == sorted(leaves)
    assert collections.Counter(leaves) == {leaf: 8 for leaf in range(8)}
    for _, stage, variant, _ in plan:
        assert variant.endswith("_inv") == bool(stage % 2)


# clocks

def test_clock_pairs_have_one_length_and_run_apart():
    count = len(capture_bank.bank_plan())
    for leaf in range(capture_bank.gen_taps.LEAVES):
        _, members = capture_bank.group_span(leaf, count)
        clk, clkb = capture_bank.clock_lengths(members)
        assert abs(clk - clkb) < 1e-6, leaf
    assert capture_bank.Y_CLKB_TRACK < capture_bank.Y_X < capture_bank.Y_CLK < capture_bank.Y_CLK_TRACK
