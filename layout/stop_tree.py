#!/usr/bin/env python3
"""Stop tree layout"""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import capture_bank  # noqa: E402
import eg_control  # noqa: E402
import gen_taps  # noqa: E402
from eg_control import Rows, channel, draw_device, expand, m2, read_subckts, x_of  # noqa: E402
from eventgen import (  # noqa: E402
    METAL4, PSD,
    Drawing, in_scratch, inset_rails, label, load_kit, m3, power_pins, save, script_parser, strap, via2, via3,
)

CELL = "stop_tree"
PORTS = (["stop", "last", "rst_n", "run", "done"]
         + ["%s%d" % (name, leaf) for leaf in range(gen_taps.LEAVES) for name in ("clk", "clkb")]
         + ["vdd", "vss"])
RAILS = {"vdd", "vss"}

# gate order in each row
LEAF_ORDER = ["xlc", "xla", "xpn", "xpp", "xlb"]
CORE_ORDER = ["xd2", "xd1", "xseen", "xln", "xrel", "xr0", "xr1", "xr2", "xdone", "xrun"]
CAPTURE_ORDER = ["xcpi", "xcp"]

# floor plan, um
ROW2 = 7.50               # base of the upper row
Y_JOG = 0.25              # clock jogs on Metal3 under the leaves
Y_MID = 6.40              # branch outputs to their leaves, between the rows
# Above the upper row, stop runs lowest and capt highest, with both levels
# of stop_n between them: stop rises while capt must stay low. capt has a
# free track's space below it, since its weak driver sets when run falls.
Y_STOP, Y_BRANCH, Y_ROOT = ROW2 + 6.40, ROW2 + 6.90, ROW2 + 7.40
Y_CAPT = ROW2 + 8.40
TOP = ROW2 + 8.80         # top edge, with the input and output pins
GAP = 1.00                # least space between two clusters of a row
STRAP = (0.60, 1.20)      # vss and vdd straps, in from each end of the rails


def netlist():
    """The block as its templates and their copies.

    Returns the leaf and branch templates in their own subcircuits' nets,
    the gates of the top level, each leaf's and each branch's nets, and the
    leaf's own ports."""
    gates = read_subckts(os.path.join(ROOT, "ip", "gates.sp"))
    blocks = read_subckts(os.path.join(ROOT, "ip", "stop_tree.sp"))
    ports, lines = blocks[CELL]
    if ports != PORTS:
        raise SystemExit("stop_tree ports in ip/stop_tree.sp are %s" % " ".join(ports))
    leaf_ports, leaf_lines = blocks["stop_leaf"]
    branch_ports, branch_lines = blocks["stop_branch"]
    leaf = expand(leaf_lines, gates)
    branch = expand(branch_lines, gates)
    top = expand(lines, gates)

    # find each leaf's nets, in the order of its clocks
    leaves, branches = [], []
    for words in lines:
        if words[-1] != "stop_branch":
            continue
        outer = dict(zip(branch_ports, words[1:-1]))
        mid = "%s.mid" % words[0]
        branches.append({"in": outer["in"], "mid": mid})
        for inner in branch_lines:
            if inner[-1] == "stop_leaf":
                nets = dict(zip(leaf_ports, [outer.get(w, "%s.%s" % (words[0], w)) for w in inner[1:-1]]))
                leaves.append(nets)
    for k, nets in enumerate(leaves):
        if (nets["clk"], nets["clkb"]) != ("clk%d" % k, "clkb%d" % k):
            raise SystemExit("leaf %d drives %s and %s" % (k, nets["clk"], nets["clkb"]))
    return leaf, branch, top, leaves, branches, leaf_ports


def ordered(instances, order):
    by_name = {item[0].split(".")[-1]: item for item in instances}
    if sorted(by_name) != sorted(order):
        raise SystemExit("gates %s differ from the order %s" % (" ".join(sorted(by_name)), " ".join(order)))
    return [by_name[name] for name in order]


class Cluster:
    """Gates placed in one row by the control's planner, drawn once in a
    cell of their own and instanced where the floor plan puts them."""

    def __init__(self, name, instances, keep):
        self.name = name
        self.instances = instances
        self.floor, self.groups = eg_control.plan(instances, keep)
        self.cell = None
        self.span = {}

    def columns(self, net):
        return sorted({c for row in ("n", "p") for c, n in self.floor.parts[row].items() if n == net})

    def column(self, net):
        found = self.columns(net)
        if len(found) != 1:
            raise SystemExit("%s: %s is on columns %s, not one" % (self.name, net, found))
        return found[0]

    def nearest(self, net, x):
        return min(self.columns(net), key=lambda c: (abs(x_of(c) - x), c))

    def extent(self):
        return x_of(0) - 0.5, x_of(self.floor.width() - 1) + 0.5

    def wanted(self):
        spans = eg_control.spans_of(self.floor)
        return {net: span for net, span in spans.items() if net not in RAILS and span[1] > span[0]}

    def draw(self, d, rows, reach=()):
        """The devices, their Metal2 columns and Metal3 tracks. reach lists
        (column, y) points that a column's Metal2 must also reach. Keeps the
        Metal2 span of every column."""
        self.cell = d.layout.create_cell("%s_%s" % (CELL, self.name))
        d.top = self.cell
        d.trans = d.pya.DTrans()
        pins = {"n": {}, "p": {}}
        for _, _, placed in self.groups:
            for row, item in placed:
                pins[row].update(draw_device(d, rows, row, item))
        _, self.span = channel(d, rows, self.floor, pins, self.wanted(), reach)
        d.top = d.root


def clusters():
    """Every cluster of the block, and each leaf's and branch's nets."""
    leaf, branch, top, leaves, branches, leaf_ports = netlist()
    keep = set(leaf_ports) - RAILS
    leaf_cluster = Cluster("leaf", ordered(leaf, LEAF_ORDER), keep)
    branch_cluster = Cluster("branch", branch, {"in", "mid"})
    tops = {name: item for name, item in ((i[0], i) for i in top)}
    capture = [tops[name] for name in CAPTURE_ORDER]
    core = [tops[name] for name in CORE_ORDER]
    if sorted(tops) != sorted(CAPTURE_ORDER + CORE_ORDER):
        raise SystemExit("top-level gates %s differ from the plan" % " ".join(sorted(tops)))
    shared = nets_of(capture) & nets_of(core)
    capture_cluster = Cluster("capture", capture, shared | set(PORTS))
    core_cluster = Cluster("core", core, shared | set(PORTS) | {"stop_n"})
    return leaf_cluster, branch_cluster, capture_cluster, core_cluster, leaves, branches


def nets_of(instances):
    return {net for _, _, devices in instances for device in devices
            for net in (device.drain, device.gate, device.source)}


def devices_placed(cluster):
    return [item.device for _, _, members in cluster.groups for _, item in members]


class Plan:
    """Where every cluster sits, in um, with the bank's x: x = 0 on the left
    edge of its first latch. Everything here follows from the bank's group
    centres and the clusters' columns, so nothing needs the kit."""

    def __init__(self):
        (self.leaf, self.branch, self.capture, self.core,
         self.leaves, self.branches) = clusters()
        count = len(gen_taps.tap_positions())
        self.centres = [round(capture_bank.group_span(k, count)[0], 3) for k in range(gen_taps.LEAVES)]
        self.left = -capture_bank.MARGIN
        self.right = round(count * capture_bank.PITCH + capture_bank.MARGIN, 3)

        # centre each leaf's clock pair on its group
        leaf = self.leaf
        self.clk_column = leaf.column("clk")
        self.clkb_column = leaf.column("clkb")
        middle = (x_of(self.clk_column) + x_of(self.clkb_column)) / 2
        self.in_column = leaf.nearest("in", middle)
        self.leaf_x = [round(c - middle, 3) for c in self.centres]
        self.leaf_in = [round(x + x_of(self.in_column), 3) for x in self.leaf_x]

        # put each branch output halfway between its leaves' inputs
        branch = self.branch
        self.mid_column = branch.column("mid")
        self.branch_in_column = branch.column("in")
        pairs = [(self.leaf_in[2 * j], self.leaf_in[2 * j + 1]) for j in range(len(self.branches))]
        self.branch_x = [round((a + b) / 2 - x_of(self.mid_column), 3) for a, b in pairs]
        self.branch_in = [round(x + x_of(self.branch_in_column), 3) for x in self.branch_x]

        # put stop_n in the middle of the branch inputs
        core = self.core
        self.root = round(sum(self.branch_in) / len(self.branch_in), 3)
        self.stop_n_column = core.nearest("stop_n", 0.0)
        self.core_x = round(self.root - x_of(self.stop_n_column), 3)
        self.halves = [round((self.branch_in[0] + self.branch_in[1]) / 2, 3),
                       round((self.branch_in[2] + self.branch_in[3]) / 2, 3)]

        # put the capture NAND's clock input over the last leaf's clk
        last = next(d.gate for d in devices_placed(self.capture) if d.gate.startswith("clk"))
        self.last_leaf = int(last[3:])
        self.clk_x = [round(x + x_of(self.clk_column), 3) for x in self.leaf_x]
        self.clkb_x = [round(x + x_of(self.clkb_column), 3) for x in self.leaf_x]
        self.capture_clk_column = self.capture.column(last)
        self.capture_x = round(self.clk_x[self.last_leaf] - x_of(self.capture_clk_column), 3)

        self.check()

    def row_spans(self):
        """(name, left, right) of every cluster, by row."""
        def at(cluster, x):
            lo, hi = cluster.extent()
            return round(x + lo, 3), round(x + hi, 3)
        low = [("leaf%d" % k,) + at(self.leaf, x) for k, x in enumerate(self.leaf_x)]
        high = [("branch%d" % j,) + at(self.branch, x) for j, x in enumerate(self.branch_x)]
        high += [("core",) + at(self.core, self.core_x), ("capture",) + at(self.capture, self.capture_x)]
        return [sorted(low, key=lambda s: s[1]), sorted(high, key=lambda s: s[1])]

    def check(self):
        spacing = [round(b - a, 3) for a, b in zip(self.branch_in, self.branch_in[1:])]
        if len(set(spacing)) != 1:
            raise SystemExit("branch inputs are not evenly spaced: %s" % spacing)
        for row in self.row_spans():
            if row[0][1] < self.left + 2 * STRAP[1] or row[-1][2] > self.right - 2 * STRAP[1]:
                raise SystemExit("a cluster runs into the rail straps: %s" % row)
            for (a, _, a1), (b, b0, _) in zip(row, row[1:]):
                if b0 - a1 < GAP:
                    raise SystemExit("%s and %s overlap" % (a, b))

    def root_paths(self):
        """stop_n's horizontal wire from the root to each branch input."""
        return [abs(self.halves[j // 2] - self.root) + abs(self.branch_in[j] - self.halves[j // 2])
                for j in range(len(self.branch_in))]

    def leaf_paths(self):
        """Each branch output's horizontal wire to each of its leaves."""
        mids = [x + x_of(self.mid_column) for x in self.branch_x]
        return [abs(self.leaf_in[k] - mids[k // 2]) for k in range(len(self.leaf_in))]

    def clock_pins(self):
        """(name, x) of every clock pin on the bottom edge, left to right."""
        pins = []
        offset = capture_bank.PIN_OFFSET
        for k, c in enumerate(self.centres):
            pins += [("clk%d" % k, round(c - offset, 3)), ("clkb%d" % k, round(c + offset, 3))]
        return pins


def rails(d, rows, left, right, base):
    """Substrate tap and vss rail at a row's bottom, NWell tap and vdd rail on top."""
    inset_rails(d, left, right, base, rows.rail_top, rows.ntap, rows.p_bot)
    d.box(PSD, left + 0.3, base + rows.p_bot - 0.30, right - 0.3, base + rows.p_top + 0.30)


def track(d, y, xs):
    """A Metal3 track through these columns, a Via2 on each."""
    for x in xs:
        via2(d, x, y)
    m3(d, y, min(xs), max(xs))


# Floor plan, in um, x as in the capture bank (its first latch's left edge
# at x = 0), so that the block sits straight above the bank:
# - the lower row, from y = 0, holds the eight leaves, each on its group's
#   centre, and their clk and clkb leave on Metal4 at the bottom edge where
#   the bank's own pins are;
# - the upper row, from ROW2, holds each branch halfway between its two
#   leaves, the root with the done logic in the middle, and the capture
#   NAND over the last leaf, so that its clock sees only a short riser;
# - between the rows, the branch outputs run to their leaves;
# - above the upper row, stop_n runs as an H-tree to the branches, stop to
#   the capture NAND and capt back to the done logic, and the block's inputs
#   and outputs end on Metal2 at the top edge.
# Every leaf is one cell and every branch another, so the copies are alike.
# Rails of both rows are strapped together at both ends.
def build(out, png=None):
    pya = load_kit()
    d = Drawing(pya, CELL)
    plan = Plan()
    rows = Rows(0)
    rows.track = rows.track[1:-1]
    print("plan: %d leaves at %.2f um pitch, %d branches, root at x = %.2f um"
          % (len(plan.leaf_x), plan.centres[1] - plan.centres[0], len(plan.branch_x), plan.root))
    for name, cluster in (("leaf", plan.leaf), ("branch", plan.branch),
                          ("core", plan.core), ("capture", plan.capture)):
        density = eg_control.density(cluster.wanted())
        if density > len(rows.track):
            raise SystemExit("%s needs %d tracks, the row has %d" % (name, density, len(rows.track)))
        print("%s: %d gates, %d devices, %d columns, %d tracks"
              % (name, len(cluster.instances), len(devices_placed(cluster)), cluster.floor.width(), density))

    # draw the rails of both rows
    for base in (0.0, ROW2):
        rails(d, rows, plan.left, plan.right, base)

    # draw the leaves and jog their clocks onto the bank's pins
    middle = (x_of(plan.clk_column) + x_of(plan.clkb_column)) / 2
    plan.leaf.draw(d, rows, reach=[(plan.clk_column, Y_JOG), (plan.clkb_column, Y_JOG)])
    d.top = plan.leaf.cell
    for column, side in ((plan.clk_column, -1), (plan.clkb_column, 1)):
        x = middle + side * capture_bank.PIN_OFFSET
        m3(d, Y_JOG, x_of(column), x)
        via3(d, x, Y_JOG)
        d.box(METAL4, x - 0.105, 0.0, x + 0.105, Y_JOG + 0.60)
    d.top = d.root
    for x in plan.leaf_x:
        d.place(plan.leaf.cell, x, 0.0)
    for name, x in plan.clock_pins():
        label(d, name, x, 0.20, metal=4, half=0.10)

    # draw the upper row
    plan.branch.draw(d, rows)
    for x in plan.branch_x:
        d.place(plan.branch.cell, x, ROW2)
    plan.core.draw(d, rows)
    d.place(plan.core.cell, plan.core_x, ROW2)
    plan.capture.draw(d, rows)
    d.place(plan.capture.cell, plan.capture_x, ROW2)

    def up(cluster, x0, base, column, y):
        """Metal2 from the top of a cluster's column up to y."""
        m2(d, x0 + x_of(column), base + cluster.span[column][1], y)

    def down(cluster, x0, base, column, y):
        """Metal2 from the bottom of a cluster's column down to y."""
        m2(d, x0 + x_of(column), y, base + cluster.span[column][0])

    # join each branch output to its leaves
    for j, x in enumerate(plan.branch_x):
        down(plan.branch, x, ROW2, plan.mid_column, Y_MID)
        ends = [plan.leaf_in[2 * j], plan.leaf_in[2 * j + 1]]
        track(d, Y_MID, ends + [x + x_of(plan.mid_column)])
    for x in plan.leaf_x:
        up(plan.leaf, x, 0.0, plan.in_column, Y_MID)

    # run stop_n from the root to each half's middle, then to the branches
    up(plan.core, plan.core_x, ROW2, plan.stop_n_column, Y_ROOT)
    track(d, Y_ROOT, plan.halves + [plan.root])
    for half in plan.halves:
        m2(d, half, Y_BRANCH, Y_ROOT)
    for j in range(0, len(plan.branch_in), 2):
        track(d, Y_BRANCH, plan.branch_in[j:j + 2] + [plan.halves[j // 2]])
    for x in plan.branch_x:
        up(plan.branch, x, ROW2, plan.branch_in_column, Y_BRANCH)

    # raise the last leaf's clock straight to the capture NAND
    last = plan.last_leaf
    low, high = plan.leaf.span[plan.clk_column]
    low2, _ = plan.capture.span[plan.capture_clk_column]
    m2(d, plan.clk_x[last], high, ROW2 + low2)

    # run capt to the done logic above the row, clear of the branch outputs
    column = plan.capture.column("capt")
    up(plan.capture, plan.capture_x, ROW2, column, Y_CAPT)
    xs = [plan.capture_x + x_of(column)]
    column = plan.core.nearest("capt", xs[0])
    up(plan.core, plan.core_x, ROW2, column, Y_CAPT)
    xs.append(plan.core_x + x_of(column))
    track(d, Y_CAPT, xs)

    # bring stop to the capture NAND, and every input and output to the top edge
    xs = []
    for cluster, x0 in ((plan.core, plan.core_x), (plan.capture, plan.capture_x)):
        column = cluster.nearest("stop", plan.capture_x)
        up(cluster, x0, ROW2, column, Y_STOP)
        xs.append(x0 + x_of(column))
    track(d, Y_STOP, xs)
    placed = []
    for name in ("stop", "last", "rst_n", "run", "done"):
        column = plan.core.nearest(name, plan.root)
        x = plan.core_x + x_of(column)
        up(plan.core, plan.core_x, ROW2, column, TOP - 0.145)
        label(d, name, x, TOP - 0.25)
        placed.append("%s %.2f" % (name, x))
    print("top edge pins at x = %s um" % ", ".join(placed))

    # strap the rails at both ends and label the power ports
    vss, vdd = rows.rail_top / 2, rows.ntap + 0.5
    for x in (plan.left + STRAP[0], plan.right - STRAP[0]):
        strap(d, x, (vss, ROW2 + vss))
    for x in (plan.left + STRAP[1], plan.right - STRAP[1]):
        strap(d, x, (vdd, ROW2 + vdd))
    power_pins(d, (plan.left + 2.5, vss), (plan.left + 2.5, vdd))

    # check the balance of the tree
    roots, leaves = plan.root_paths(), plan.leaf_paths()
    print("stop_n: %.2f um of track from the root to each branch, spread %.3f um"
          % (roots[0], max(roots) - min(roots)))
    print("branch outputs: %.2f um of track to each leaf, spread %.3f um"
          % (leaves[0], max(leaves) - min(leaves)))
    if max(roots) - min(roots) > 1e-6 or max(leaves) - min(leaves) > 1e-6:
        raise SystemExit("the tree is not balanced")

    # write the layout, its picture wide enough to show the leaves
    save(pya, d.layout, d.root, out, png, 2400, d.root.dbbox().enlarged(1.0, 1.0))


def main():
    args = script_parser(__doc__, os.path.join(ROOT, "build", "gds", CELL + ".gds"), CELL + "_layout.png").parse_args()
    in_scratch("stop_tree-", build, args.out, args.png)


if __name__ == "__main__":
    main()
