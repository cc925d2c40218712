#!/usr/bin/env python3
"""Delay line layout"""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path[:0] = [HERE, os.path.join(ROOT, "ip")]

from eventgen import (  # noqa: E402
    GATPOLY, CONT, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, PSD, TOPMETAL1, VIA2, VIA3,
    Drawing, Geo, in_scratch, label, load_kit, save, script_parser, via1, via2, via3,
)
from gen_taps import HALT_STAGE, LINE_ROWS, MIM_SIDE, STAGES, tap_positions  # noqa: E402

CELL = "delay_line"
TAPS = tap_positions()
PORTS = ["in", "run", "last"] + ["tap%d" % i for i in range(len(TAPS))] + ["vdd", "vss"]
TOP = LINE_ROWS - 1       # row of the tapped stages

# devices of line_stage and line_gate: width, length in um
N_W, N_L = 0.15, 0.25
P_W, P_L = 0.60, 0.13
RUN_N_W, RUN_P_W, RUN_L = 0.60, 0.15, 0.13

# kit geometry, in um
VIA4, TOPVIA1 = (66, 0), (125, 0)
MIM_MARGIN = 0.60         # Metal5 around a MIM (MIM.c)
TM1_WIDTH = 1.64          # TopMetal1 width and space
TM1_INSET = 0.12          # the cmim PCell's own TopMetal1 inside its MIM
PAD = 0.19                # half side of a Metal2 to Metal4 pad of least area
PAD_M5 = 0.31             # half side of the Metal5 pad, 0.1 around TopVia1
CUT_TV1 = 0.21            # half side of TopVia1, which TopMetal1 encloses by 0.42
WIRE = 0.21

# capture bank, which abuts the top edge
PITCH = 4.20              # its latch pitch, and the column pitch here
BANK_TAP_X = 0.51         # its tap pin from the latch's left edge

# Site, in um from its lower left corner. Sites in the upper lead rows are
# mirrored, so that the edge runs right to left there on short links. The
# MIMs are drawn apart from the cells and never mirrored, so every MIM lies
# the same way.
PLATE_HALF = MIM_SIDE / 2 + MIM_MARGIN
RAIL_TOP = 0.5
N_BOT = 1.0               # nMOS Activ
Y_IN = 1.8                # input contact
P_BOT = 2.3               # pMOS Activ
NTAP = 3.6                # NWell tap and vdd rail
NWELL_TOP = NTAP + 1.24
Y_STACK = 0.85            # via stack from Metal2 to TopMetal1, under its MIM
Y_DRAIN = 1.165           # Via1 on the nMOS drain
Y_STUB = 2.75             # Via1 on the pMOS drain, for a tap stub
Y_TIE = 1.75              # Metal1 to Metal5 stack that ties the plate to vss
PLATE_GAP = 0.30          # Metal5 from the stack's pad to the plate
MIM_BOT = Y_STACK + PAD_M5 + PLATE_GAP + MIM_MARGIN
PLATE = (MIM_BOT - MIM_MARGIN, MIM_BOT + MIM_SIDE + MIM_MARGIN)
TM1_SPAN = (Y_STACK - CUT_TV1 - 0.42, MIM_BOT + MIM_SIDE - TM1_INSET)
ROW_PITCH = round(max(5.10, TM1_SPAN[1] - TM1_SPAN[0] + TM1_WIDTH + 0.05), 2)

# The stack stands right of the devices and its MIM over it, so the plate
# keeps clear of the input column, where the links to the stage come down.
REACH = PLATE_HALF + WIRE / 2 + 0.15                # input column to stack
X_IN = PITCH - REACH - PLATE_HALF                   # plate ends on the site's edge
X_GATE = X_IN + 0.6
X_TAP = X_GATE + 0.255    # pMOS drain, and the tap pin above it
X_STACK = X_IN + REACH
X_CLIMB = X_IN - 0.9      # Metal3 riser of a link from a lower row
X_PORT = X_IN - 0.55      # Metal2 drop of run and last to the bottom edge
X_TIE = X_STACK + 0.85

# halt gate's run pair, beside the stack, contacted between its devices
X_RUN = X_GATE + 1.16
RUN_N_BOT = 0.9
Y_RUN = 1.9
Y_RUN_LANE = 2.6          # run leaves on Metal3 at this height
Y_M = 0.76                # Metal1 from the input nMOS's source to the run nMOS's drain
NOTCH = (X_IN - 0.05, X_RUN + 0.05)                 # vss rail narrowed under m
NOTCH_TOP = 0.42

# Links, in um. A tapped stage drives either the stage under it or the
# tapped stage right of it. Both links are Metal4 of one length: the one to
# the next column dips by DIP under the stack to make up for the row pitch.
# The link down turns JOG under the stack, clear of a dip that ends on the
# same input.
DIP = REACH + (ROW_PITCH - PITCH) / 2 - (Y_IN - Y_STACK)
JOG = DIP + 0.44
Y_BOTTOM = -1.2           # in, run and last pins
Y_TOP = TOP * ROW_PITCH + NWELL_TOP + 0.31          # top edge, with the tap pins
X_VSS, X_VDD = -0.9, -1.8                           # rail straps, from the left edge


def sites():
    """Row and column of every stage (1-based), row 0 at the bottom.

    Tap j's stage is in column j of the top row, and the untapped stages
    after it stand under it, so the edge goes down each column and over to
    the next tap. The stages before the first tap run to and fro along the
    lower rows of the first columns and end under the first tap."""
    found = {}
    for column, stage in enumerate(TAPS):
        end = TAPS[column + 1] if column + 1 < len(TAPS) else STAGES + 1
        for depth, follower in enumerate(range(stage, end)):
            found[follower] = (TOP - depth, column)
    if min(row for row, _ in found.values()) < 0:
        raise SystemExit("the tap plan does not fit %d rows" % LINE_ROWS)

    lead = TAPS[0] - 1
    for stage in range(1, lead + 1):
        row, step = divmod(stage - 1 + LEAD_COLUMNS * (LINE_ROWS - 1) - lead, LEAD_COLUMNS)
        column = LEAD_COLUMNS - 1 - step if row % 2 else step
        if (row, column) in found.values():
            raise SystemExit("the stages before the first tap do not fit under the first taps")
        found[stage] = (row, column)
    if len(found) != STAGES or found[lead][0] != TOP - 1 or found[lead][1] != 0:
        raise SystemExit("the lead of the line does not end under the first tap")
    return found


LEAD_COLUMNS = -(-(TAPS[0] - 1) // (LINE_ROWS - 1))
SITES = sites()
FIRST_COLUMN = -1
LAST_COLUMN = len(TAPS)


def mirrored(row, column):
    """Sites of the lead rows that the edge crosses right to left, with the dummies beside them."""
    return 0 < row < TOP and row % 2 == 1 and column < LEAD_COLUMNS


def dummies():
    """(row, column) of every site that holds no stage."""
    taken = set(SITES.values())
    return [(row, column) for row in range(LINE_ROWS) for column in range(FIRST_COLUMN, LAST_COLUMN + 1)
            if (row, column) not in taken]


def origin(row, column):
    return column * PITCH + BANK_TAP_X - X_TAP, row * ROW_PITCH


def at(row, column, x, y):
    """A point of a site, in the line's coordinates."""
    x0, y0 = origin(row, column)
    return x0 + (PITCH - x if mirrored(row, column) else x), y0 + y


def stack_at(stage):
    return at(*SITES[stage], X_STACK, Y_STACK)


def input_at(stage):
    return at(*SITES[stage], X_IN, Y_IN)


def link(stage):
    """How stage drives stage + 1: its kind, layer and centre line.

    down: Metal4 down the input column to the stage below. right: Metal4
    across to the next tap. along: Metal4 to the next stage of a lead row.
    climb, turn: Metal3 up the riser of the next column, to the next tap or
    the next lead row. rise: Metal3 up from the last lead stage to the
    first tap."""
    row, column = SITES[stage]
    row1, column1 = SITES[stage + 1]
    (sx, sy), (ix, iy) = stack_at(stage), input_at(stage + 1)
    riser = origin(row1, column + 1)[0] + X_CLIMB
    if column1 == column and row1 == row - 1:
        return "down", METAL4, [(sx, sy), (sx, sy - JOG), (ix, sy - JOG), (ix, iy)]
    if row1 == row == TOP and column1 == column + 1:
        return "right", METAL4, [(sx, sy), (sx, sy - DIP), (ix, sy - DIP), (ix, iy)]
    if row1 == row and abs(column1 - column) == 1:
        return "along", METAL4, [(sx, sy), (ix, sy), (ix, iy)]
    if row1 == TOP and column1 == column + 1:
        return "climb", METAL3, [(sx, sy), (riser, sy), (riser, iy), (ix, iy)]
    if row1 == row + 1 < TOP and column1 == column:
        return "turn", METAL3, [(sx, sy), (riser, sy), (riser, iy), (ix, iy)]
    if row1 == row + 1 == TOP and column1 == column:
        return "rise", METAL3, [(sx, sy), (sx, iy), (ix, iy)]
    raise SystemExit("stages %d and %d are not neighbours" % (stage, stage + 1))


def length(path):
    return sum(abs(x1 - x0) + abs(y1 - y0) for (x0, y0), (x1, y1) in zip(path, path[1:]))


def pins():
    """(name, x, y) of every tap pin: on the top edge over its stage's pMOS drain."""
    found = []
    for i, stage in enumerate(TAPS):
        x, _ = origin(*SITES[stage])
        found.append(("tap%d" % i, x + X_TAP, Y_TOP - 0.2))
    return found


def mos(d, kind, w, l, x_gate, bottom):
    """A kit MOS with its gate centred on x_gate and its Activ from `bottom`.
    Returns the x of its left and right strips and its gate's poly (x0, x1, y0, y1)."""
    geo = Geo(d, kind, w, l, 1)
    x0, x1, y0, y1 = geo.fingers[0]
    u = x_gate - (x0 + x1) / 2
    v = bottom - geo.bot
    d.pcell(kind, geo.params, u, v)
    return geo.strips[0][0] + u, geo.strips[-1][0] + u, (x0 + u, x1 + u, y0 + v, y1 + v)


def contact(d, x, y, fingers):
    """Poly pad with a contact and Metal1 at (x, y), joined to each finger (x0, x1, y0, y1)."""
    d.box(GATPOLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    ends = [x - 0.15, x + 0.15]
    for x0, x1, y0, y1 in fingers:
        d.box(GATPOLY, x0, min(y, y1), x1, max(y, y0))
        ends += [x0, x1]
    d.box(GATPOLY, min(ends), y - 0.15, max(ends), y + 0.15)
    d.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    d.box(METAL1, x - 0.145, y - 0.175, x + 0.145, y + 0.175)


def inverter(d, n_source_to_rail=True):
    """The input pair of a stage: nMOS under pMOS, one input contact left of
    them, drains joined on the right and taken to the via stack on Metal2.
    Returns the nMOS source's x."""
    n_left, n_right, n_poly = mos(d, "nmos", N_W, N_L, X_GATE, N_BOT)
    p_left, p_right, p_poly = mos(d, "pmos", P_W, P_L, X_GATE, P_BOT)
    if abs(p_right - X_TAP) > 1e-6:
        raise SystemExit("the pMOS drain is at %.3f um, not under the tap pin" % p_right)
    contact(d, X_IN, Y_IN, [n_poly, p_poly])

    # join the drains, and bridge to the via stack's Metal2
    d.box(METAL1, min(n_right, p_right) - 0.08, N_BOT + 0.02, max(n_right, p_right) + 0.08, P_BOT + P_W)
    via1(d, n_right, Y_DRAIN)
    d.box(METAL2, n_right - 0.105, Y_STACK + 0.1, X_STACK, Y_STACK + 0.31)

    # sources to the rails
    if n_source_to_rail:
        d.box(METAL1, n_left - 0.08, RAIL_TOP - 0.1, n_left + 0.08, N_BOT + 0.28)
    d.box(METAL1, p_left - 0.08, P_BOT, p_left + 0.08, NTAP + 0.1)
    return n_left


def stage_cell(d):
    cell = d.layout.create_cell("dl_stage")
    d.top = cell
    inverter(d)
    d.top = d.root
    return cell


def dummy_cell(d):
    """A stage whose input contact is tied to its nMOS source, so to vss."""
    cell = d.layout.create_cell("dl_dummy")
    d.top = cell
    n_left = inverter(d)
    d.box(METAL1, X_IN - 0.145, N_BOT + 0.02, n_left + 0.08, Y_IN + 0.175)
    d.top = d.root
    return cell


def gate_cell(d):
    """line_gate: the input pair of a stage, with the input nMOS's source on
    m, and the run pair beside the drains, contacted between its devices."""
    cell = d.layout.create_cell("dl_gate")
    d.top = cell
    n_left = inverter(d, n_source_to_rail=False)
    run_n_left, run_n_right, run_n_poly = mos(d, "nmos", RUN_N_W, RUN_L, X_RUN, RUN_N_BOT)
    run_p_left, run_p_right, run_p_poly = mos(d, "pmos", RUN_P_W, RUN_L, X_RUN, P_BOT)

    # m: input nMOS source to the run nMOS drain, on Metal1 under the drains
    d.box(METAL1, n_left - 0.08, Y_M - 0.08, n_left + 0.08, N_BOT + 0.28)
    d.box(METAL1, run_n_left - 0.08, Y_M - 0.08, run_n_left + 0.08, RUN_N_BOT + 0.3)
    d.box(METAL1, n_left - 0.08, Y_M - 0.08, run_n_left + 0.08, Y_M + 0.08)

    # run nMOS source to vss and the plate's tie, run pMOS drain to the output, its source to vdd
    d.box(METAL1, run_n_right - 0.08, RAIL_TOP - 0.2, X_TIE + 0.1, RUN_N_BOT + 0.6)
    d.box(METAL1, X_TAP, P_BOT + 0.07, run_p_left + 0.08, P_BOT + 0.23)
    d.box(METAL1, run_p_right - 0.08, P_BOT + 0.02, run_p_right + 0.08, NTAP + 0.1)

    # one poly line through both run gates, contacted between them
    d.box(GATPOLY, run_n_poly[0], run_n_poly[3], run_n_poly[1], run_p_poly[2])
    contact(d, X_RUN, Y_RUN, [])
    via1(d, X_RUN, Y_RUN)
    d.top = d.root
    return cell


def wire(d, layer, path):
    """A wire of least width along a centre line."""
    h = WIRE / 2
    for (x0, y0), (x1, y1) in zip(path, path[1:]):
        d.box(layer, min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h)


def land(d, x, y, layer):
    """From a link on `layer` down to an input contact, with Metal2 and Metal3 pads of their least area."""
    if layer == METAL4:
        via3(d, x, y)
        d.box(METAL3, x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    via2(d, x, y)
    via1(d, x, y)
    d.box(METAL2, x - 0.19, y - 0.19, x + 0.19, y + 0.19)


def bottom_pin(d, name, x, y):
    """Metal2 from (x, y) straight down to a pin on the bottom edge."""
    d.box(METAL2, x - 0.105, Y_BOTTOM, x + 0.105, y + 0.105)
    d.box(METAL2, x - 0.15, Y_BOTTOM - 0.25, x + 0.15, Y_BOTTOM + 0.25)
    label(d, name, x, Y_BOTTOM, half=0.1)


def row_rails(d, row, left, right):
    """Substrate tap and vss rail under the row, NWell tap and vdd rail over its pMOS.

    The rail narrows under the halt gate's m wire, which runs more than 1 um
    beside it (M1.e)."""
    y = row * ROW_PITCH
    d.pcell("ptap1", {"w": "%gu" % (right - left), "l": "0.3u"}, left, y + 0.10)
    pieces = [(left + X_VSS - 0.25, right)]
    if SITES[HALT_STAGE + 1][0] == row:
        x, _ = origin(*SITES[HALT_STAGE + 1])
        pieces = [(pieces[0][0], x + NOTCH[0]), (x + NOTCH[1], right)]
        d.box(METAL1, x + NOTCH[0], y, x + NOTCH[1], y + NOTCH_TOP)
    for x0, x1 in pieces:
        d.box(METAL1, x0, y, x1, y + RAIL_TOP)
    via1(d, left + X_VSS, y + RAIL_TOP / 2)
    d.pcell("ntap1", {"w": "%gu" % (right - left), "l": "1u"}, left, y + NTAP)
    d.box(METAL1, left + X_VDD - 0.25, y + NTAP, right, y + NTAP + 1.0)
    via1(d, left + X_VDD, y + NTAP + 0.5)
    d.box(NWELL, left - 0.24, y + P_BOT - 0.31, right + 0.24, y + NWELL_TOP)
    d.box(PSD, left, y + P_BOT - 0.30, right, y + P_BOT + P_W + 0.30)


def output_stack(d, x, y):
    """Single vias from Metal2 to TopMetal1, on pads of least area. The
    kit's via_stack has four cuts on 0.7 um pads and a TopMetal1 pad
    centred on them, which cost 0.2 fF on every output."""
    for layer, half in ((VIA2, 0.095), (VIA3, 0.095), (VIA4, 0.095), (TOPVIA1, CUT_TV1),
                        (METAL2, PAD), (METAL3, PAD), (METAL4, PAD), (METAL5, PAD_M5)):
        d.box(layer, x - half, y - half, x + half, y + half)


def load(d, row, column):
    """The MIM load of a site: its own Metal5 plate, tied to the vss rail
    inside the plate, and its top plate joined on TopMetal1 to the via
    stack under it. The plate ends short of the input column, because
    Metal4 under Metal5 roughly doubles a link's capacitance."""
    xs, ys = at(row, column, X_STACK, Y_STACK)
    _, y = origin(row, column)
    d.pcell("cmim", {"w": "%gu" % MIM_SIDE, "l": "%gu" % MIM_SIDE}, xs - MIM_SIDE / 2, y + MIM_BOT)
    d.box(METAL5, xs - PLATE_HALF, y + PLATE[0], xs + PLATE_HALF, y + PLATE[1])
    xt, yt = at(row, column, X_TIE, Y_TIE)
    d.pcell("via_stack", {"b_layer": "Metal1", "t_layer": "Metal5"}, xt, yt)
    d.box(METAL1, xt - 0.1, y + RAIL_TOP - 0.1, xt + 0.1, yt)
    output_stack(d, xs, ys)
    d.box(TOPMETAL1, xs - TM1_WIDTH / 2, y + TM1_SPAN[0], xs + TM1_WIDTH / 2, y + TM1_SPAN[1])


# Floor plan, in um. The stages stand in LINE_ROWS rows of columns at the
# capture bank's latch pitch, every site that holds no stage filled with a
# dummy, and a column of dummies at each end. Each row has a substrate tap
# and vss rail at the bottom, the nMOS, the input contacts, the pMOS in one
# NWell, and an NWell tap under the vdd rail. Each site's via stack stands
# low beside its devices, with its MIM over it on a plate of its own.
# Tap j's stage heads column j of the top row, with its pin on the top edge
# straight over its pMOS drain at the bank's tap j, so every tap wire is
# one Metal2 stub. A tapped stage drives the stage under it or the next tap
# on a Metal4 link of one length; the untapped stages under it go down
# their column and climb to the next tap on Metal3. The stages before the
# first tap run along the lower rows under the first taps.
def build(out, png=None):
    pya = load_kit()
    d = Drawing(pya, CELL)

    # draw the cells and their loads
    kinds = {"stage": stage_cell(d), "dummy": dummy_cell(d), "gate": gate_cell(d)}
    placed = [("gate" if stage == HALT_STAGE + 1 else "stage",) + site for stage, site in SITES.items()]
    placed += [("dummy", row, column) for row, column in dummies()]
    for kind, row, column in placed:
        x, y = origin(row, column)
        if mirrored(row, column):
            d.place(kinds[kind], x + PITCH, y, mirror=True)
        else:
            d.place(kinds[kind], x, y)
        load(d, row, column)
    left = origin(0, FIRST_COLUMN)[0]
    right = origin(0, LAST_COLUMN)[0] + PITCH
    for row in range(LINE_ROWS):
        row_rails(d, row, left, right)
    print("cells: %d stages and %d dummies in %d rows of %d at %.2f x %.2f um"
          % (STAGES, len(dummies()), LINE_ROWS, LAST_COLUMN - FIRST_COLUMN + 1, PITCH, ROW_PITCH))

    # link the stages
    lengths = {}
    for stage in range(1, STAGES):
        kind, layer, path = link(stage)
        wire(d, layer, path)
        land(d, *path[-1], layer)
        key = "tap" if stage in TAPS else kind
        lengths.setdefault(key, set()).add(round(length(path), 3))
    print("links: " + ", ".join("%s %s um" % (kind, "/".join("%.2f" % v for v in sorted(values)))
                                for kind, values in sorted(lengths.items())))

    # tap stubs and pins
    for name, x, y in pins():
        via1(d, x, TOP * ROW_PITCH + Y_STUB)
        d.box(METAL2, x - 0.105, TOP * ROW_PITCH + Y_STUB - 0.145, x + 0.105, Y_TOP)
        label(d, name, x, y, half=0.1)
    print("taps: %d pins at %.2f um from x = %.2f, stubs of %.2f um"
          % (len(TAPS), PITCH, BANK_TAP_X, Y_TOP - Y_STUB - TOP * ROW_PITCH))

    # run: from the halt gate's contact over its pMOS, and on Metal3 to the drop beside its input
    x, y = origin(*SITES[HALT_STAGE + 1])
    d.box(METAL2, x + X_RUN - 0.105, y + Y_RUN - 0.145, x + X_RUN + 0.105, y + Y_RUN_LANE + 0.145)
    via2(d, x + X_RUN, y + Y_RUN_LANE)
    wire(d, METAL3, [(x + X_RUN, y + Y_RUN_LANE), (x + X_PORT, y + Y_RUN_LANE)])
    via2(d, x + X_PORT, y + Y_RUN_LANE)
    bottom_pin(d, "run", x + X_PORT, y + Y_RUN_LANE)

    # last: from the halt stage's via stack on Metal3 to the drop beside its input
    sx, sy = stack_at(HALT_STAGE)
    x, _ = origin(*SITES[HALT_STAGE])
    wire(d, METAL3, [(sx, sy), (x + X_PORT, sy)])
    via2(d, x + X_PORT, sy)
    bottom_pin(d, "last", x + X_PORT, sy)

    # in: straight down from the first stage's input contact
    x, y = input_at(1)
    via1(d, x, y)
    bottom_pin(d, "in", x, y)

    # strap the rails
    top = TOP * ROW_PITCH
    for name, strap, height in (("vss", X_VSS, RAIL_TOP), ("vdd", X_VDD, NTAP + 1.0)):
        d.box(METAL2, left + strap - 0.25, Y_BOTTOM - 0.25, left + strap + 0.25, top + height)
        label(d, name, left + strap, Y_BOTTOM, half=0.1)

    # write the layout
    save(pya, d.layout, d.root, out, png, 1600, d.root.dbbox())


def main():
    args = script_parser(__doc__, "build/gds/delay_line.gds", "delay_line_layout.png").parse_args()
    in_scratch("delay_line-", build, args.out, args.png)


if __name__ == "__main__":
    main()
