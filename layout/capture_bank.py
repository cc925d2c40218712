#!/usr/bin/env python3
"""Capture bank layout"""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path[:0] = [HERE, os.path.join(ROOT, "ip")]

import gen_taps  # noqa: E402
from eg_control import Device, read_subckts  # noqa: E402
from eventgen import (  # noqa: E402
    CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, PSD, VIA1, VIA2, VIA3,
    Drawing, Geo, in_scratch, inset_rails, label, load_kit, save, script_parser, via1, via3,
)

CELL = "capture_bank"
SCHEMATIC = os.path.join(ROOT, "ip", "capture_bank.sp")

# latch plan
# Each row holds two chains of shared strips, read left to right. The
# clocked inverters make the long chain: in the nMOS row the input stack
# and the feedback stack meet on x, and the pMOS row runs the other way
# round, so each clock lands on one poly column in both rows and d and y
# cross instead. The short chain is the storage inverter and the output
# buffer, whose input o is x in capture_latch and y in capture_latch_inv.
# A pMOS of 0.45 um never shares a strip with one of 0.30 um, because the
# wider Activ would come within 0.04 um of the narrow device's gate.
CHAINS = {
    ("n", "long"): (["vss", "m2", "x", "m4", "vss"],
                    [("ni1", "d"), ("ni2", "clkb"), ("nf2", "clk"), ("nf1", "y")]),
    ("p", "long"): (["vdd", "m3", "x", "m1", "vdd"],
                    [("pf1", "y"), ("pf2", "clkb"), ("pi2", "clk"), ("pi1", "d")]),
    ("n", "short"): (["y", "vss", "q"], [("yn", "x"), ("on", "o")]),
    ("p", "short"): (["y", "vdd", "q"], [("yp", "x"), ("op", "o")]),
}
LATCH_PORTS = ["d", "clk", "clkb", "q", "vdd", "vss"]
VARIANTS = {"capture_latch": "x", "capture_latch_inv": "y"}

# floor plan, um, in a latch's own coordinates
PITCH = 4.20              # latch pitch along the row
FIRST = 0.255             # first strip of the long chains
GAP = 0.21                # Activ space between the chains
RAIL_TOP = 0.50           # vss rail on Metal1 from y = 0
YN = 1.10                 # top of the nMOS Activ
Y_N = YN + 0.35           # nMOS-side gate contacts (d, y) and the y strap
Y_X = YN + 0.88           # x strap, and the clkb contact
Y_CLK = YN + 1.33         # clk contact
Y_P = YN + 1.85           # pMOS-side gate contacts (y, d)
YP = YN + 2.30            # bottom of the pMOS Activ
Y_Y = YP + 0.25           # y track, over the pMOS row and clear of the clocks
P_TOP = YP + 0.45         # top of the widest pMOS Activ
NTAP = P_TOP + 0.70       # NWell tap under the vdd rail
TOP = NTAP + 1.30         # top edge, with the therm and clock pins
WIRE = 0.21

# bank, um
MARGIN = 1.50             # rails and taps beyond the first and last latch
PIN_OFFSET = 0.30         # clk and clkb pins, left and right of each group's centre
Y_CLKB_TRACK = Y_X - 0.30   # clkb track on Metal3, below the clkb contacts
Y_CLK_TRACK = Y_CLK + 0.40  # clk track on Metal4, above the clk contacts
Y_FORK = TOP - 0.60       # where the two clock risers part below their pins
RISER = 0.95              # clk riser, left of the group's centre


def schematic():
    """Subcircuits of ip/capture_bank.sp: name to (ports, instance lines)."""
    return read_subckts(SCHEMATIC)


def sizes(lines):
    """Device name (without the x) to (kind, w, l, drain, gate, source) from instance lines."""
    found = {}
    for words in lines:
        device = Device(words, {net: net for net in words[1:4]})
        found[words[0][1:]] = (device.kind, device.w, device.l, device.drain, device.gate, device.source)
    return found


def planned_devices(variant):
    """Every planned device of a latch variant: name to (row, gate net, strip nets)."""
    output_input = VARIANTS[variant]
    planned = {}
    for (row, _), (strips, devices) in CHAINS.items():
        for k, (name, gate) in enumerate(devices):
            net = output_input if gate == "o" else gate
            planned[name] = (row, net, (strips[k], strips[k + 1]))
    return planned


def check_latches(subckts):
    """The plan's devices against both latch subcircuits; returns the devices' sizes."""
    found = {}
    for variant in VARIANTS:
        ports, lines = subckts[variant]
        if ports != LATCH_PORTS:
            raise SystemExit("%s ports in ip/capture_bank.sp are %s" % (variant, " ".join(ports)))
        devices = sizes(lines)
        planned = planned_devices(variant)
        if sorted(devices) != sorted(planned):
            raise SystemExit("%s devices %s differ from the plan" % (variant, " ".join(sorted(devices))))
        for name, (row, gate, strips) in planned.items():
            kind, w, l, drain, gate_net, source = devices[name]
            if (kind[0], gate_net, sorted((drain, source))) != (row, gate, sorted(strips)):
                raise SystemExit("%s.%s is %s %s %s %s in the schematic" % (variant, name, kind, drain, gate_net, source))
        found[variant] = devices
    first, second = found.values()
    if {k: v[:3] for k, v in first.items()} != {k: v[:3] for k, v in second.items()}:
        raise SystemExit("the two latches differ in device sizes")
    return first


def bank_plan():
    """(index, stage, variant, leaf) of every latch, left to right in tap order."""
    taps = gen_taps.tap_positions()
    return [(i, stage, "capture_latch_inv" if stage % 2 else "capture_latch", gen_taps.leaf_of(i, len(taps)))
            for i, stage in enumerate(taps)]


def bank_ports(count):
    return ([f"tap{i}" for i in range(count)] + [f"therm{i}" for i in range(count)]
            + [f"{name}{leaf}" for leaf in range(gen_taps.LEAVES) for name in ("clk", "clkb")]
            + ["vdd", "vss"])


def check_bank(subckts, plan):
    """The bank plan against the capture_bank subcircuit."""
    ports, lines = subckts[CELL]
    if ports != bank_ports(len(plan)):
        raise SystemExit("capture_bank ports in ip/capture_bank.sp differ from the tap plan")
    wanted = [[f"xc{i}", f"tap{i}", f"clk{leaf}", f"clkb{leaf}", f"therm{i}", "vdd", "vss", variant]
              for i, _, variant, leaf in plan]
    if lines != wanted:
        raise SystemExit("capture_bank instances in ip/capture_bank.sp differ from the tap plan")


def group_span(leaf, count):
    """Centre of a leaf's group along the row, and its latches."""
    members = [i for i in range(count) if gen_taps.leaf_of(i, count) == leaf]
    centre = (members[0] + members[-1] + 1) * PITCH / 2
    return centre, members


def clock_lengths(members):
    """Drawn clk and clkb of one leaf in um, pin to tracks to stubs."""
    span = (members[-1] - members[0]) * PITCH
    clk = span + len(members) * (Y_CLK_TRACK - Y_CLK) + TOP - Y_CLK_TRACK + RISER - PIN_OFFSET
    clkb = span + len(members) * (Y_X - Y_CLKB_TRACK) + TOP - Y_CLKB_TRACK + PIN_OFFSET
    return clk, clkb


# small drawing helpers

def cut(d, layer, x, y):
    d.box(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def pad(d, layer, x, y, width, height):
    d.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def stack(d, x, y):
    """Via1 and Via2 stacked on a Metal1 pad, ending on a vertical Metal3 pad."""
    cut(d, VIA1, x, y)
    cut(d, VIA2, x, y)
    pad(d, METAL2, x, y, 0.39, 0.39)
    pad(d, METAL3, x, y, 0.21, 0.29)


def poly_pad(d, x, y):
    """Poly pad with one contact."""
    pad(d, GATPOLY, x, y, 0.30, 0.30)
    pad(d, CONT, x, y, 0.16, 0.16)


class Chain:
    """Devices of one chain placed strip on strip, with their strip and gate columns."""

    def __init__(self, d, row, devices, sizes_of, first):
        self.strips = [first]
        self.gates = []
        for name, _ in devices:
            kind, w, l = sizes_of[name][:3]
            geo = Geo(d, kind, w, l, 1)
            u = self.strips[-1] - geo.strips[0][0]
            y0 = YN - geo.top if row == "n" else YP - geo.bot
            d.pcell(geo.kind, geo.params, u, y0)
            f0, f1 = geo.fingers[0][:2]
            self.gates.append(u + (f0 + f1) / 2)
            self.strips.append(u + geo.strips[1][0])


def to_rail(d, x, row):
    if row == "n":
        d.box(METAL1, x - 0.08, RAIL_TOP - 0.1, x + 0.08, YN - 0.2)
    else:
        d.box(METAL1, x - 0.08, YP + 0.2, x + 0.08, NTAP + 0.13)


# Latch core, in um from the latch's left edge. Both chains of a row share
# its Activ height: the nMOS tops on YN, the pMOS bottoms on YP. The channel
# between the rows holds, from the bottom:
# - the nMOS-side contacts of d and y, and the y strap on Metal1;
# - the clkb track on Metal3;
# - the clkb contact, and the x strap from x's Metal1 column;
# - the clk contact;
# - the clk track on Metal4, and the pMOS-side contacts of y and d.
# The y track runs on Metal3 over the pMOS row. Metal2 carries d from the
# tap pin to both its gates, y from its strips and its pMOS-side gate to the
# y track, and q from its strips to the therm pin at the top.
def draw_core(d, sizes_of):
    long_n = Chain(d, "n", CHAINS["n", "long"][1], sizes_of, FIRST)
    long_p = Chain(d, "p", CHAINS["p", "long"][1], sizes_of, FIRST)
    start = long_n.strips[-1] + 0.15 + GAP + 0.15
    short_n = Chain(d, "n", CHAINS["n", "short"][1], sizes_of, start)
    short_p = Chain(d, "p", CHAINS["p", "short"][1], sizes_of, start)
    if abs(long_n.strips[-1] - long_p.strips[-1]) > 1e-6 or short_n.strips != short_p.strips:
        raise SystemExit("the nMOS and pMOS chains do not end on the same strips")
    S, G, Q = long_n.strips, long_n.gates, short_n.strips
    SP, GP = long_p.strips, long_p.gates
    H = short_n.gates

    # rail strips
    for x in (S[0], S[4], Q[1]):
        to_rail(d, x, "n")
        to_rail(d, x, "p")

    # widen the short strips to the Metal1 minimum area (M1.d)
    for x in (S[1], S[3], Q[2]):
        d.box(METAL1, x - 0.13, YN - 0.33, x + 0.13, YN + 0.03)
    for x in (SP[1], SP[3]):
        d.box(METAL1, x - 0.13, YP - 0.03, x + 0.13, YP + 0.33)
    for x in (Q[0], Q[2]):
        d.box(METAL1, x - 0.13, YP, x + 0.13, YP + 0.45)

    # d: tap column up to the nMOS gate, then over to the pMOS gate
    d_column = S[4]
    poly_pad(d, G[0], Y_N)
    d.box(GATPOLY, G[0] - 0.065, YN, G[0] + 0.065, Y_N)
    d.box(METAL1, G[0] - 0.225, Y_N - 0.105, G[0] + 0.225, Y_N + 0.105)
    cut(d, VIA1, G[0], Y_N)
    d.box(METAL2, G[0] - WIRE / 2, 0.0, G[0] + WIRE / 2, Y_N + 0.105)
    d.box(METAL2, G[0] - 0.155, Y_N - 0.105, d_column + 0.105, Y_N + 0.105)
    d.box(METAL2, d_column - 0.105, Y_N - 0.105, d_column + 0.105, Y_P + 0.145)
    via1(d, d_column, Y_P)
    poly_pad(d, GP[3], Y_P)
    d.box(GATPOLY, GP[3] - 0.065, Y_P, GP[3] + 0.065, YP)
    d.box(METAL1, GP[3] - 0.13, Y_P - 0.105, d_column + 0.15, Y_P + 0.105)

    # y: nMOS gate strapped to the short chain's y strips, pMOS gate over Metal3
    poly_pad(d, G[3], Y_N)
    d.box(GATPOLY, G[3] - 0.065, YN, G[3] + 0.065, Y_N)
    d.box(METAL1, G[3] - 0.13, Y_N - 0.105, Q[0] + 0.15, Y_N + 0.105)
    d.box(METAL1, Q[0] - 0.08, YN - 0.1, Q[0] + 0.08, Y_N)
    cut(d, VIA1, Q[0], Y_N)
    d.box(METAL2, Q[0] - WIRE / 2, Y_N - 0.145, Q[0] + WIRE / 2, Y_Y + 0.145)
    via1(d, Q[0], YP + 0.145)
    poly_pad(d, GP[0], Y_P)
    d.box(GATPOLY, GP[0] - 0.065, Y_P, GP[0] + 0.065, YP)
    d.box(METAL1, GP[0] - 0.225, Y_P - 0.105, GP[0] + 0.225, Y_P + 0.105)
    cut(d, VIA1, GP[0], Y_P)
    d.box(METAL2, GP[0] - WIRE / 2, Y_P - 0.145, GP[0] + WIRE / 2, Y_Y + 0.145)
    for x in (GP[0], Q[0]):
        cut(d, VIA2, x, Y_Y)
    d.box(METAL3, GP[0] - 0.145, Y_Y - WIRE / 2, Q[0] + 0.145, Y_Y + WIRE / 2)

    # clkb: one poly column through both rows, contacted left of it
    x = G[1] - 0.075
    poly_pad(d, x, Y_X)
    d.box(GATPOLY, G[1] - 0.065, YN, G[1] + 0.065, Y_X)
    d.box(GATPOLY, x - 0.15, Y_X - 0.15, GP[1] + 0.065, Y_X + 0.15)
    d.box(GATPOLY, GP[1] - 0.065, Y_X, GP[1] + 0.065, YP)
    pad(d, METAL1, x, Y_X, 0.29, 0.35)
    stack(d, x, Y_X)
    d.box(METAL3, x - WIRE / 2, Y_CLKB_TRACK, x + WIRE / 2, Y_X)

    # clk: the same, contacted right of it
    x = G[2] + 0.245
    poly_pad(d, x, Y_CLK)
    d.box(GATPOLY, G[2] - 0.065, YN, G[2] + 0.065, Y_CLK)
    d.box(GATPOLY, G[2] - 0.065, Y_CLK - 0.15, x + 0.15, Y_CLK + 0.15)
    d.box(GATPOLY, GP[2] - 0.065, Y_CLK, GP[2] + 0.065, YP)
    d.box(METAL1, x - 0.13, Y_CLK - 0.105, x + 0.32, Y_CLK + 0.105)
    x += 0.05
    stack(d, x, Y_CLK)
    cut(d, VIA3, x, Y_CLK)
    d.box(METAL4, x - WIRE / 2, Y_CLK - 0.145, x + WIRE / 2, Y_CLK_TRACK)

    # stretch the clk landing on Metal3 up to the minimum area (M3.d)
    d.box(METAL3, x - WIRE / 2, Y_CLK - 0.145, x + WIRE / 2, Y_CLK - 0.145 + 0.69)

    # x: Metal1 column from strip to strip, strapped to the storage inverter
    d.box(METAL1, S[2] - 0.08, YN - 0.1, SP[2] + 0.08, YN + 0.2)
    d.box(METAL1, SP[2] - 0.08, YN, SP[2] + 0.08, YP + 0.1)
    d.box(METAL1, SP[2] - 0.08, Y_X - 0.105, H[0] + 0.13, Y_X + 0.105)
    poly_pad(d, H[0], Y_X)

    # storage inverter and buffer gates run through the channel
    for x in H:
        d.box(GATPOLY, x - 0.065, YN, x + 0.065, YP)

    # q: strips to the therm pin
    via1(d, Q[2], YN - 0.145)
    via1(d, Q[2], YP + 0.145)
    d.box(METAL2, Q[2] - WIRE / 2, YN - 0.29, Q[2] + WIRE / 2, TOP)

    return {"tap": G[0], "therm": Q[2], "clkb": G[1] - 0.075, "clk": G[2] + 0.295,
            "x_end": H[0] + 0.13, "y_end": Q[0] + 0.15, "o": H[1]}


def draw_strap(d, core, variant):
    """The output buffer's input: a contact on its poly column, strapped to x or y."""
    x = core["o"]
    if VARIANTS[variant] == "x":
        poly_pad(d, x, Y_X)
        d.box(METAL1, core["x_end"] - 0.1, Y_X - 0.105, x + 0.13, Y_X + 0.105)
    else:
        poly_pad(d, x, Y_N)
        d.box(METAL1, core["y_end"] - 0.1, Y_N - 0.105, x + 0.13, Y_N + 0.105)


# Bank floor plan, in um: the latches in one row at PITCH in tap order, the
# vss rail on a substrate tap along the bottom and the vdd rail on an NWell
# tap along the top, tap pins on the bottom edge and therm pins on the top
# edge, each on its latch's Metal2. Each leaf's clk and clkb run along its
# own eight latches and enter from the top edge on Metal4 at the group's
# centre, where the stop tree's pins are.
# clk and clkb always switch in opposite directions, so every fF between
# them costs twice its value in charge. They are kept on different metals,
# clkb on Metal3 below its contacts and clk on Metal4 above its own, with
# about 0.9 um between the tracks. The stubs from contacts to tracks and
# the clk riser's jog are set so that both wires have the same length.
def build(out, png=None):
    subckts = schematic()
    sizes_of = check_latches(subckts)
    plan = bank_plan()
    check_bank(subckts, plan)
    count = len(plan)
    print("plan: %d latches, %d inverting, %d leaves" % (
        count, sum(1 for p in plan if p[2].endswith("inv")), gen_taps.LEAVES))

    pya = load_kit()
    d = Drawing(pya, CELL)

    # latch cells
    core_cell = d.layout.create_cell("capture_latch_core")
    d.top = core_cell
    core = draw_core(d, sizes_of)
    cells = {}
    for variant in VARIANTS:
        cells[variant] = d.layout.create_cell(variant)
        d.top = cells[variant]
        draw_strap(d, core, variant)
        cells[variant].insert(pya.DCellInstArray(core_cell.cell_index(), pya.DTrans()))
    d.top = d.root
    print("latch: %.2f x %.2f um, %d devices" % (PITCH, TOP, len(sizes_of)))

    # latches and pins
    for i, _, variant, _ in plan:
        x = i * PITCH
        d.place(cells[variant], x)
        label(d, f"tap{i}", x + core["tap"], 0.20, half=0.10)
        label(d, f"therm{i}", x + core["therm"], TOP - 0.20, half=0.10)

    # rails, taps and wells
    left, right = -MARGIN, count * PITCH + MARGIN
    inset_rails(d, left, right, 0.0, RAIL_TOP, NTAP, YP)
    d.box(PSD, -0.10, YP - 0.30, count * PITCH + 0.10, P_TOP + 0.30)
    label(d, "vss", left + 0.5, RAIL_TOP / 2, metal=1, half=0.10)
    label(d, "vdd", left + 0.5, NTAP + 0.5, metal=1, half=0.10)

    # clock pairs, one per leaf
    lengths = []
    for leaf in range(gen_taps.LEAVES):
        centre, members = group_span(leaf, count)
        first, last = members[0] * PITCH, members[-1] * PITCH
        clk_track = (first + core["clk"] - 0.145, last + core["clk"] + 0.145)
        clkb_track = (first + core["clkb"] - 0.145, last + core["clkb"] + 0.145)
        d.box(METAL4, clk_track[0], Y_CLK_TRACK - WIRE / 2, clk_track[1], Y_CLK_TRACK + WIRE / 2)
        d.box(METAL3, clkb_track[0], Y_CLKB_TRACK - WIRE / 2, clkb_track[1], Y_CLKB_TRACK + WIRE / 2)

        # clk: down from its pin, out to the left and onto its track
        pin, riser = centre - PIN_OFFSET, centre - RISER
        d.box(METAL4, pin - WIRE / 2, Y_FORK - WIRE / 2, pin + WIRE / 2, TOP)
        d.box(METAL4, riser - WIRE / 2, Y_FORK - WIRE / 2, pin + WIRE / 2, Y_FORK + WIRE / 2)
        d.box(METAL4, riser - WIRE / 2, Y_CLK_TRACK - WIRE / 2, riser + WIRE / 2, Y_FORK + WIRE / 2)
        label(d, f"clk{leaf}", pin, TOP - 0.20, metal=4, half=0.10)

        # clkb: onto Metal3 below its pin, then down between two latches
        # and under the clk track
        pin, riser = centre + PIN_OFFSET, centre
        d.box(METAL4, pin - WIRE / 2, Y_FORK - WIRE / 2, pin + WIRE / 2, TOP)
        via3(d, pin, Y_FORK)
        d.box(METAL3, riser - WIRE / 2, Y_FORK - WIRE / 2, pin + 0.145, Y_FORK + WIRE / 2)
        d.box(METAL3, riser - WIRE / 2, Y_CLKB_TRACK - WIRE / 2, riser + WIRE / 2, Y_FORK + WIRE / 2)
        label(d, f"clkb{leaf}", pin, TOP - 0.20, metal=4, half=0.10)
        lengths.append(clock_lengths(members))

    clk, clkb = lengths[0]
    spread = max(max(pair) for pair in lengths) - min(min(pair) for pair in lengths)
    print("clock pairs: clk %.2f um, clkb %.2f um, every wire within %.3f um" % (clk, clkb, spread))
    if spread > 1e-6:
        raise SystemExit("clock wires differ in length")

    # write the layout, its picture of the first leaf's group only
    _, members = group_span(0, count)
    box = pya.DBox(-MARGIN, -0.3, (members[-1] + 1) * PITCH + 0.5, TOP + 0.3)
    save(pya, d.layout, d.root, out, png, 1000, box)


def main():
    args = script_parser(__doc__, "build/gds/capture_bank.gds", "capture_bank_layout.png").parse_args()
    in_scratch("capture_bank-", build, args.out, args.png)


if __name__ == "__main__":
    main()
