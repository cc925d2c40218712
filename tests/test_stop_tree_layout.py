"""Stop tree layout tests"""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import capture_bank  # noqa: E402
import eg_control  # noqa: E402
import gen_taps  # noqa: E402
import stop_tree  # noqa: E402


# ports

def test_ports_follow_the_schematic():
    assert stop_tree.PORTS == eg_control.read_subckts(ROOT / "ip" / "stop_tree.sp")["stop_tree"][0]


# placement

def test_every_device_is_placed_once():
    plan = stop_tree.Plan()
    copies = {"leaf": len(plan.leaves), "branch": len(plan.branches), "capture": 1, "core": 1}
    total = 0
    for name, count in copies.items():
        cluster = getattr(plan, name)
        wanted = sorted(id(device) for _, _, devices in cluster.instances for device in devices)
        placed = sorted(id(device) for device in stop_tree.devices_placed(cluster))
        assert placed == wanted, name
        total += count * len(placed)
    print("devices placed: %d" % total)
    assert (len(plan.leaves), len(plan.branches)) == (8, 4)
    assert total == 128


def test_leaves_sit_on_the_bank_groups_and_the_tree_is_balanced():
    plan = stop_tree.Plan()
    pitch = capture_bank.PITCH * gen_taps.LATCHES_PER_LEAF
    steps = [round(b - a, 3) for a, b in zip(plan.centres, plan.centres[1:])]
    assert steps == [round(pitch, 3)] * (len(plan.centres) - 1)
    pins = plan.clock_pins()
    assert [name for name, _ in pins] == [p for p in stop_tree.PORTS if p.startswith("clk")]
    assert [x for _, x in pins] == sorted(x for _, x in pins)
    roots, leaves = plan.root_paths(), plan.leaf_paths()
    print("root to branch %.2f um, branch to leaf %.2f um" % (roots[0], leaves[0]))
    assert max(roots) - min(roots) < 1e-6
    assert max(leaves) - min(leaves) < 1e-6
