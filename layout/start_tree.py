#!/usr/bin/env python3
"""Start tree layout"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from eg_control import expand, read_subckts  # noqa: E402
from eventgen import (  # noqa: E402
    METAL1, METAL2, NWELL, PSD, M2_PIN, M2_TEXT,
    Drawing, Geo, in_scratch, label, landing, load_kit, m2h, m3, poly_contact, power_pins, rail_tie, save,
    script_parser, strap, via1, via2,
)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = "start_tree"
PORTS = ["start", "rst_n", "ready", "go", "line_in", "vdd", "vss"]
RAILS = {"vdd", "vss"}

# floor plan, um
COLUMN = 0.51             # column pitch, equal to the PCells' strip pitch
N_FINGER, P_FINGER = 0.60, 1.35   # widest finger of each row
RAIL_TOP = 0.50           # vss rail on Metal1 from the row's bottom
N_TOP = 1.00 + N_FINGER   # top of every nMOS Activ
N_GATE = N_TOP + 0.45     # nMOS gate contacts
P_GATE = N_GATE + 1.80    # pMOS gate contacts
LIFT = 0.55               # second contact row, towards the channel's middle
P_BOT = P_GATE + 0.45     # bottom of every pMOS Activ
P_TOP = P_BOT + P_FINGER
NTAP = P_TOP + 0.70       # NWell tap under the shared vdd rail
VDD_RAIL = NTAP + 0.03
ORIGIN = 2 * NTAP + 1.00  # the launch row, mirrored onto the branch row's vdd rail
LOW, HIGH = N_GATE + 0.40, N_GATE + 0.90   # Metal3 tracks
STRAP = 8                 # Metal2 columns that join the two vss rails
EDGE = 14                 # go and line_in pins
HALF = EDGE * COLUMN + 0.45


def x_of(column):
    return column * COLUMN


# Placement, one line a device: instance, device, first strip column, net
# of the first strip, gate contact column and whether that contact sits in
# the second row. The branch row holds go's branch on the right and
# line_in's on the left in mirrored columns, counted from the centre line,
# with the dummies beyond line_in's output stage. The launch row is in plain
# columns, x = 0 on the centre line.
# xdum3 shares a vss strip with xdum2 and is contacted on its outer vss
# strip, because a pad on the shared one would sit within poly spacing of
# xdum2's outer finger.
# The nor3's devices share strips (nMOS vss | launch | vss | launch, pMOS
# vdd | m1 | m2 | launch). Its middle input is contacted in the second row,
# because a pad in the first row would sit within poly spacing of the
# fingers on either side.
BRANCH = {
    "r": [("xa1", "xn", 1, "vss", 1, False), ("xa1", "xp", 1, "vdd", 1, False),
          ("xa2", "xn", 3, "vss", 3, False), ("xa2", "xp", 3, "vdd", 3, False)],
    "l": [("xb1", "xn", 1, "vss", 1, False), ("xb1", "xp", 1, "vdd", 1, False),
          ("xb2", "xn", 3, "vss", 3, False), ("xb2", "xp", 3, "vdd", 3, False),
          ("xdum", "xn", 6, "vss", 6, False), ("xdum", "xp", 6, "vdd", 6, False),
          ("xdum2", "xn", 9, "vss", 9, False), ("xdum2", "xp", 9, "vdd", 9, False),
          ("xdum3", "xn", 11, "vss", 13, False), ("xdum3", "xp", 11, "vdd", 13, False)],
}
LAUNCH = [
    ("xs1", "xn", -7, "vss", -7, False), ("xs1", "xp", -7, "vdd", -7, False),
    ("xg0", "xna", -4, "vss", -4, False), ("xg0", "xnb", -3, "launch", -3, True),
    ("xg0", "xnc", -2, "vss", -1, False),
    ("xg0", "xpa", -4, "vdd", -4, False), ("xg0", "xpb", -3, "xg0.m1", -3, True),
    ("xg0", "xpc", -2, "xg0.m2", -1, False),
    ("xr1", "xn", 2, "vss", 2, False), ("xr1", "xp", 2, "vdd", 2, False),
    ("xy1", "xn", 5, "vss", 5, False), ("xy1", "xp", 5, "vdd", 5, False),
]

# Metal3 track of each net that joins columns, by row
TRACKS = {
    "branch": {"launch": HIGH, "go_n": HIGH, "go": HIGH, "line_n": HIGH, "line_in": HIGH},
    "launch": {"start_n": LOW, "ready_n": LOW, "rst": HIGH},
}


def netlist():
    """Every MOS of start_tree by (instance, device), with the block's nets;
    a net inside a gate is named instance.net."""
    gates = read_subckts(os.path.join(ROOT, "ip", "gates.sp"))
    ports, lines = read_subckts(os.path.join(ROOT, "ip", "start_tree.sp"))[CELL]
    if ports != PORTS:
        raise SystemExit("start_tree ports in ip/start_tree.sp are %s" % " ".join(ports))
    return {(name, device.name): device
            for name, _, devices in expand(lines, gates, fingers=(N_FINGER, P_FINGER)) for device in devices}


class Placed:
    """A device on the column grid: the net of each strip and its gate contact."""

    def __init__(self, device, row, side, column, first, pad, lifted):
        self.device = device
        self.row = row
        self.side = side
        self.column = column
        ends = {device.drain, device.source}
        if first not in ends:
            raise SystemExit("%s.%s has no net %s" % (device.instance, device.name, first))
        other = device.source if first == device.drain else device.drain
        self.nets = [(first, other)[i % 2] for i in range(device.ng + 1)]
        self.pad = pad
        self.lifted = lifted

    def strips(self):
        return [(self.column + i, net) for i, net in enumerate(self.nets)]


def plan():
    """Every device of the block, placed."""
    devices = netlist()
    placed = []
    for side, lines in BRANCH.items():
        for instance, name, column, first, pad, lifted in lines:
            placed.append(Placed(devices[(instance, name)], "branch", side, column, first, pad, lifted))
    for instance, name, column, first, pad, lifted in LAUNCH:
        placed.append(Placed(devices[(instance, name)], "launch", None, column, first, pad, lifted))
    return placed


def local_nets(placed):
    """Nets that a shared strip joins with no wire."""
    count = {}
    for item in placed:
        for column, net in item.strips():
            count.setdefault(net, set()).add((item.row, item.device.kind, column))
    gates = {item.device.gate for item in placed}
    return {net for net, spots in count.items()
            if len(spots) == 1 and net not in gates and net not in PORTS}


class Tree(Drawing):
    """The top cell, drawn in the coordinates of the row and half at hand."""

    def frame(self, row, side=None):
        """Mirror the left half about the centre line and the launch row
        about the shared vdd rail."""
        pya = self.pya
        if row == "launch":
            self.trans = pya.DTrans(pya.DTrans.M0, pya.DVector(0.0, ORIGIN))
        elif side == "l":
            self.trans = pya.DTrans(pya.DTrans.M90)
        else:
            self.trans = pya.DTrans()


def draw_device(d, item, local, done):
    """One device, its gate contact and the Metal1 of its strips. Returns
    the Metal2 pins (net, column, y) that the device adds."""
    device = item.device
    geo = Geo(d, device.kind, device.w, device.l, device.ng)
    u = x_of(item.column) - geo.strips[0][0]
    y0 = N_TOP - geo.top if device.kind == "nmos" else P_BOT - geo.bot
    d.pcell(geo.kind, geo.params, u, y0)
    pins = []

    # connect the strips
    row = "n" if device.kind == "nmos" else "p"
    for (column, net), (s, b, t) in zip(item.strips(), geo.strips):
        strip = (s + u, b + y0, t + y0)
        if net in RAILS:
            rail_tie(d, row, strip, RAIL_TOP, VDD_RAIL)
            continue
        key = (item.row, item.side, device.kind, column)
        if net in local or key in done:
            continue
        done.add(key)
        y = landing(d, row, strip)
        via1(d, strip[0], y)
        pins.append((net, column, y))

    # contact the gate
    if row == "n":
        y = N_GATE + LIFT * item.lifted
    else:
        y = P_GATE - LIFT * item.lifted
    fingers = [(f0 + u, f1 + u, fb + y0, ft + y0) for f0, f1, fb, ft in geo.fingers]
    poly_contact(d, x_of(item.pad), y, fingers, row)
    pins.append((device.gate, item.pad, y))
    return pins


def m2(d, x, y0, y1):
    """Vertical Metal2 with room for the vias at both ends, stretched to the
    minimum area (M2.d) where it is short."""
    low, high = min(y0, y1), max(y0, y1)
    if high - low < 0.40:
        middle = (low + high) / 2
        low, high = middle - 0.20, middle + 0.20
    d.box(METAL2, x - 0.105, low - 0.145, x + 0.105, high + 0.145)


def columns(d, pins, tracks, skip=(), reach=None):
    """A Metal2 column through every pin of a net at one column, a Via2 and a
    Metal3 track where the net joins other columns. reach adds a column or
    a height that a net must reach: net to [(column, y)]."""
    by_net = {}
    for net, column, y in pins:
        if net not in skip:
            by_net.setdefault(net, {}).setdefault(column, []).append(y)
    for net, extra in (reach or {}).items():
        for column, y in extra:
            by_net.setdefault(net, {}).setdefault(column, []).append(y)
    for net, spots in sorted(by_net.items()):
        track = tracks.get(net)
        for column, ys in sorted(spots.items()):
            if track is not None:
                ys = ys + [track]
                via2(d, x_of(column), track)
            m2(d, x_of(column), min(ys), max(ys))
        if track is not None:
            m3(d, track, x_of(min(spots)), x_of(max(spots)))
    return by_net


def rails(d, vdd):
    """Substrate tap and vss rail at the row's bottom, and for the branch row
    the NWell tap and the vdd rail that the launch row shares."""
    d.pcell("ptap1", {"w": "%gu" % (2 * HALF), "l": "0.3u"}, -HALF, 0.10)
    d.box(METAL1, -HALF, 0.0, HALF, RAIL_TOP)
    if vdd:
        d.pcell("ntap1", {"w": "%gu" % (2 * HALF), "l": "1u"}, -HALF, NTAP)
        d.box(METAL1, -HALF, NTAP, HALF, NTAP + 1.0)
    d.box(NWELL, -HALF - 0.24, P_BOT - 0.31, HALF + 0.24, NTAP + 1.24)
    d.box(PSD, -HALF, P_BOT - 0.30, HALF, P_TOP + 0.30)


def pin(d, name, column, y, edge):
    """A port on Metal2, from its column out to the block's edge."""
    d.box(METAL2, x_of(column) - 0.105, y - 0.105, edge, y + 0.105)
    middle = (x_of(column) + edge) / 2
    d.text(M2_TEXT, name, middle, y)
    d.box(M2_PIN, middle - 0.105, y - 0.105, middle + 0.105, y + 0.105)


# Floor plan, in um, x = 0 on the centre line. Two rows share one NWell tap
# and its vdd rail: the branch row below with the vss rail at y = 0, and the
# launch row above it, mirrored, with its vss rail on top. Each row has its
# nMOS near its vss rail, gates contacted towards the channel, and its pMOS
# near the vdd rail.
# The branch row is drawn once per half: go's branch on the right, and the
# same drawing mirrored about x = 0 for line_in's branch on the left, whose
# dummy loads sit beyond its output stage. go's half leaves those columns
# empty, so both outputs run the same Metal3 length to their pins and cross
# the vss straps at the same place. launch leaves the nor3 on one
# Metal2 column at x = 0 and splits on one Metal3 track in the branch row,
# so both first stages see the same wire. go and line_in each run on that
# track to a pin at the block's side edge, go on the right towards the event
# generator and line_in on the left towards the line.
def build(out, png=None):
    pya = load_kit()
    d = Tree(pya, CELL)
    placed = plan()
    local = local_nets(placed)
    done = set()

    # draw the branch row, one half at a time
    d.frame("branch")
    rails(d, vdd=True)
    for side in ("r", "l"):
        d.frame("branch", side)
        half = [item for item in placed if item.side == side]
        pins = []
        for item in half:
            pins += draw_device(d, item, local, done)
        output = "go" if side == "r" else "line_in"
        reach = {"launch": [(0, HIGH)], output: [(EDGE, HIGH)]}
        spans = columns(d, pins, TRACKS["branch"], reach=reach)
        pin(d, output, EDGE, HIGH, HALF + 0.24)
        sign = -1 if side == "l" else 1
        print("branch %s: %d devices, launch x = 0 to %+.2f um, %s x = %+.2f um to the pin at %+.2f um"
              % (side, len(half), sign * x_of(max(spans["launch"])), output,
                 sign * x_of(min(spans[output])), sign * (HALF + 0.24)))

    # draw the launch row
    d.frame("launch")
    rails(d, vdd=False)
    pins = []
    for item in placed:
        if item.row == "launch":
            pins += draw_device(d, item, local, done)
    ports = {net: [(column, 0.145)] for net, column, _ in pins if net in PORTS}
    nets = columns(d, pins, TRACKS["launch"], skip={"launch"}, reach=ports)
    for net, spots in ports.items():
        label(d, net, x_of(spots[0][0]), RAIL_TOP / 2)
    print("launch row: %d devices, %d nets on Metal2"
          % (sum(1 for item in placed if item.row == "launch"), len(nets)))

    # join the launch pins on both rows' jogs to the centre column
    launch = [(column, y) for net, column, y in pins if net == "launch"]
    for y in sorted({y for _, y in launch}):
        m2h(d, y, x_of(min(c for c, yy in launch if yy == y)), 0.0)
    top = ORIGIN - min(y for _, y in launch)
    d.frame("branch")
    d.box(METAL2, -0.105, HIGH - 0.145, 0.105, top + 0.105)

    # strap the vss rails and label the power ports
    for column in (-STRAP, STRAP):
        strap(d, x_of(column), (RAIL_TOP / 2, ORIGIN - RAIL_TOP / 2))
    power_pins(d, (0.0, RAIL_TOP / 2), (0.0, NTAP + 0.5))

    # write the layout
    save(pya, d.layout, d.top, out, png)


def main():
    args = script_parser(__doc__, os.path.join(ROOT, "build", "gds", CELL + ".gds"), CELL + "_layout.png").parse_args()
    in_scratch("start_tree-", build, args.out, args.png)


if __name__ == "__main__":
    main()
