#!/usr/bin/env python3
"""Event generator core layout"""

import argparse
import os
import sys
import shutil
import tempfile

# device sizes from ip/eg_core.sp: width and length in um, and fingers
PD_W, PD_L = 2.00, 0.13           # cell pull-downs xpd0, xpd1
AX_W, AX_L = 2.00, 0.13           # cell access devices xax0, xax1
PU_W, PU_L = 0.15, 0.50           # cell pull-ups xpu0, xpu1
CAP_W, CAP_L = 18.0, 18.0         # bitline capacitors xcbl, xcblb (cap_cmim)
PRE_W, PRE_L, PRE_NG = 8.0, 0.13, 4       # precharge xpre0, xpre1
WN_W, WN_L, WN_NG = 8.0, 0.13, 4          # write nMOS on the bitline xwn0, xwn1
WE_W, WE_L, WE_NG = 8.0, 0.13, 4          # write nMOS on wen xwe0, xwe1
WP_W, WP_L = 2.00, 0.13           # write pMOS on the bitline xwp0, xwp1
WQ_W, WQ_L = 2.00, 0.13           # write pMOS on wen_n xwq0, xwq1
SQN_W, SQP_W, SQ_L = 0.30, 0.45, 0.13     # write detector inverters xsqn/xsqp, xsbn/xsbp
HN_W, HP_W, H_L = 0.30, 0.90, 0.13        # NOR2s xh1a..xh1d, xh0a..xh0d
RSN_W, RSP_W, RS_L = 0.15, 1.50, 0.13     # restore NAND xrsn1, xrsn2, xrsp1, xrsp2
RDN_W, RDP_W, RD_L, RDP_NG = 1.20, 4.80, 0.13, 2  # read detector inverters xrdn*, xrdp*

# layers (GDS layer, datatype)
ACTIV, GATPOLY, CONT, METAL1 = (1, 0), (5, 0), (6, 0), (8, 0)
METAL2, VIA1, METAL3, VIA2 = (10, 0), (19, 0), (30, 0), (29, 0)
METAL4, VIA3, METAL5, NWELL = (50, 0), (49, 0), (67, 0), (31, 0)
PSD = (14, 0)
TOPMETAL1 = (126, 0)
M1_TEXT, M1_PIN, M2_TEXT, M2_PIN = (8, 25), (8, 2), (10, 25), (10, 2)
M4_TEXT, M4_PIN = (50, 25), (50, 2)
PIN_LAYERS = {1: (M1_TEXT, M1_PIN), 2: (M2_TEXT, M2_PIN), 4: (M4_TEXT, M4_PIN)}

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")

# widest finger of each row
N_FINGER = max(PD_W, AX_W, WN_W / WN_NG, WE_W / WE_NG, SQN_W, HN_W, RSN_W, RDN_W)
P_FINGER = max(PU_W, PRE_W / PRE_NG, WP_W, WQ_W, SQP_W, HP_W, RSP_W, RDP_W / RDP_NG)

# floor plan, um
RAIL_TOP = 0.50           # vss rail on Metal1 from y = 0
YN_TOP = 1.00 + N_FINGER  # top of every nMOS Activ
YN_GATE = YN_TOP + 0.45   # nMOS gate contacts
PITCH = 0.50              # Metal3 track pitch
Y_WL, Y_WEN, Y_BL, Y_QB, Y_LINK, Y_Q, Y_WENN, Y_PREN = (
    YN_TOP + 1.20 + PITCH * i for i in range(8))
Y_JOG = Y_WL              # short Metal2 jogs under the wl track
YP_GATE = Y_PREN + 0.70   # pMOS gate contacts
YP_BOT = YP_GATE + 0.45   # bottom of every pMOS Activ
YP_TOP = YP_BOT + P_FINGER
HALF = 21.0               # half width of the taps, beyond the devices
G_CAP = 1.0               # MIM edge from the centre line
LINK = 0.50               # q and qb cross between x = -LINK and +LINK
WIRE = 0.21               # Metal2 to Metal4 wires


def load_kit():
    """Makes the kit's PCell library SG13_dev importable, and returns pya."""
    kit = os.path.join(KIT, "libs.tech", "klayout", "python")
    sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]
    import pya
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    return pya


class Drawing:
    """The top cell, the cell being drawn and the transform into it."""

    def __init__(self, pya, cell="eg_core"):
        self.pya = pya
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(cell)
        self.root = self.top
        self.cells = {}
        self.trans = pya.DTrans()
        self.vdd_rail = None

    def global_y(self, y):
        return (self.trans * self.pya.DPoint(0.0, y)).y

    def box(self, layer, u0, y0, u1, y1):
        b = self.pya.DBox(min(u0, u1), min(y0, y1), max(u0, u1), max(y0, y1))
        self.top.shapes(self.layout.layer(*layer)).insert(b.transformed(self.trans))

    def text(self, layer, name, u, y):
        t = self.pya.DText(name, self.pya.DTrans(self.pya.DVector(u, y)))
        self.top.shapes(self.layout.layer(*layer)).insert(t.transformed(self.trans))

    def variant(self, name, params):
        """The kit's PCell with these parameters, made once."""
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.cells[key]

    def pcell(self, name, params, u, y):
        """One kit device with its origin at (u, y)."""
        at = self.trans * self.pya.DTrans(self.pya.DVector(u, y))
        self.top.insert(self.pya.DCellInstArray(self.variant(name, params).cell_index(), at))

    def place(self, cell, x, y=0.0, mirror=False):
        """An instance of cell in the top cell at (x, y), mirrored about its own x = 0 if asked."""
        pya = self.pya
        at = pya.DTrans(pya.DTrans.M90 if mirror else pya.DTrans.R0, pya.DVector(x, y))
        self.root.insert(pya.DCellInstArray(cell.cell_index(), at))

    def local_boxes(self, cell, layer):
        """Boxes of one layer in a device cell, in um, sorted by x."""
        li = self.layout.layer(*layer)
        found = set()
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            b = it.shape().dbbox().transformed(it.dtrans())
            found.add((round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3)))
            it.next()
        return sorted(found)


class Geo:
    """A kit MOS's own geometry: Activ, strips (Metal1 contact rows) and
    fingers, in um from the PCell's origin."""

    def __init__(self, d, kind, w, l, ng):
        self.kind = kind
        self.params = {"w": "%gu" % w, "l": "%gu" % l, "ng": str(ng)}
        cell = d.variant(kind, self.params)
        activ = d.local_boxes(cell, ACTIV)
        self.a0 = min(b[0] for b in activ)
        self.a1 = max(b[2] for b in activ)
        self.bot = min(b[1] for b in activ)
        self.top = max(b[3] for b in activ)
        self.strips = [((b[0] + b[2]) / 2, b[1], b[3]) for b in d.local_boxes(cell, METAL1)]
        self.fingers = [(b[0], b[2], b[1], b[3]) for b in d.local_boxes(cell, GATPOLY)]
        self.pitch = self.strips[1][0] - self.strips[0][0]


class Mos:
    """A placed MOS, origin at u, in the nMOS or pMOS row; half-local."""

    def __init__(self, d, geo, u, row):
        # nMOS Activ tops on YN_TOP, pMOS Activ bottoms on YP_BOT
        y0 = YN_TOP - geo.top if row == "n" else YP_BOT - geo.bot
        d.pcell(geo.kind, geo.params, u, y0)
        self.row = row
        self.u0, self.u1 = u + geo.a0, u + geo.a1
        self.strips = [(s + u, b + y0, t + y0) for s, b, t in geo.strips]
        self.fingers = [(f0 + u, f1 + u, fb + y0, ft + y0) for f0, f1, fb, ft in geo.fingers]


# small drawing helpers: a wire, a via, a contact

def m2(d, u, y0, y1):
    """Vertical Metal2 wire."""
    d.box(METAL2, u - WIRE / 2, y0, u + WIRE / 2, y1)


def m2h(d, y, u0, u1):
    """Horizontal Metal2 jog."""
    d.box(METAL2, min(u0, u1) - WIRE / 2, y - WIRE / 2, max(u0, u1) + WIRE / 2, y + WIRE / 2)


def m3(d, y, u0, u1):
    """Horizontal Metal3 track, with room for the end vias."""
    d.box(METAL3, min(u0, u1) - 0.145, y - WIRE / 2, max(u0, u1) + 0.145, y + WIRE / 2)


def m4(d, u0, y0, u1, y1, width=WIRE):
    """Metal4 wire from (u0, y0) to (u1, y1), straight."""
    h = width / 2
    d.box(METAL4, min(u0, u1) - h, min(y0, y1) - h, max(u0, u1) + h, max(y0, y1) + h)


def via1(d, u, y):
    """Via1 with 0.21 x 0.29 pads, long side vertical."""
    d.box(VIA1, u - 0.095, y - 0.095, u + 0.095, y + 0.095)
    d.box(METAL1, u - 0.105, y - 0.145, u + 0.105, y + 0.145)
    d.box(METAL2, u - 0.105, y - 0.145, u + 0.105, y + 0.145)


def via2(d, u, y):
    """Via2 from a vertical Metal2 to a horizontal Metal3."""
    d.box(VIA2, u - 0.095, y - 0.095, u + 0.095, y + 0.095)
    d.box(METAL2, u - 0.105, y - 0.145, u + 0.105, y + 0.145)
    d.box(METAL3, u - 0.145, y - 0.105, u + 0.145, y + 0.105)


def via3(d, u, y):
    """Via3 from a horizontal Metal3 to a vertical Metal4."""
    d.box(VIA3, u - 0.095, y - 0.095, u + 0.095, y + 0.095)
    d.box(METAL3, u - 0.145, y - 0.105, u + 0.145, y + 0.105)
    d.box(METAL4, u - 0.105, y - 0.145, u + 0.105, y + 0.145)


def gate(d, mos, fingers, u):
    """Contacts fingers of mos at column u: a poly bar beyond the Activ, a
    contact, Metal1 and Via1 on it. Returns the pin (u, y) on Metal2."""
    y = YN_GATE if mos.row == "n" else YP_GATE
    poly_contact(d, u, y, [mos.fingers[i] for i in fingers], mos.row)
    return u, y


def poly_contact(d, u, y, fingers, row):
    """A poly bar at height y joining fingers (x0, x1, bottom, top) beyond
    their Activ, with a contact, Metal1 and Via1 at column u."""
    d.box(GATPOLY, u - 0.15, y - 0.15, u + 0.15, y + 0.15)
    ends = [u]
    for f0, f1, fb, ft in fingers:
        if row == "n":
            d.box(GATPOLY, f0, ft, f1, y)
        else:
            d.box(GATPOLY, f0, y, f1, fb)
        ends += [f0, f1]
    d.box(GATPOLY, min(ends), y - 0.15, max(ends), y + 0.15)
    d.box(CONT, u - 0.08, y - 0.08, u + 0.08, y + 0.08)
    d.box(METAL1, u - 0.145, y - 0.175, u + 0.145, y + 0.175)
    via1(d, u, y)


def widen(d, strip):
    """Metal1 of a short strip (x, bottom, top) made up to the minimum area
    (M1.d). Returns the strip's middle."""
    x, b, t = strip
    c = (b + t) / 2
    d.box(METAL1, x - 0.105, c - 0.225, x + 0.105, c + 0.225)
    return c


def landing(d, row, strip, end="gate"):
    """Height of a Via1 on a strip (x, bottom, top), at its gate end or its
    far end. A short strip is widened and takes the via in its middle."""
    _, b, t = strip
    if t - b < 0.6:
        return widen(d, strip)
    return t - 0.145 if (end == "gate") == (row == "n") else b + 0.145


def rail_tie(d, row, strip, rail_top, vdd_rail):
    """Metal1 from a strip (x, bottom, top) to the vss rail (nMOS) or the vdd rail (pMOS)."""
    x, b, t = strip
    if row == "n":
        d.box(METAL1, x - 0.08, rail_top - 0.1, x + 0.08, b + 0.1)
    else:
        d.box(METAL1, x - 0.08, t - 0.1, x + 0.08, vdd_rail + 0.1)


def strip_pin(d, mos, i, end="gate"):
    """Via1 on strip i, at its gate end (or at the far end), on Metal2."""
    u = mos.strips[i][0]
    y = landing(d, mos.row, mos.strips[i], end)
    via1(d, u, y)
    return u, y


def to_rail(d, mos, i):
    """Metal1 from strip i to the vss rail (nMOS) or the vdd rail (pMOS)."""
    rail_tie(d, mos.row, mos.strips[i], RAIL_TOP, d.vdd_rail)


def drop(d, pin, y):
    """Metal2 from a pin to a track at y, and the Via2 there."""
    u, y0 = pin
    m2(d, u, min(y0, y) - 0.145, max(y0, y) + 0.145)
    via2(d, u, y)


def label(d, name, u, y, pin=True, metal=2, half=0.105):
    """A port (or a net name only) on the metal at (u, y)."""
    text, box = PIN_LAYERS[metal]
    d.text(text, name, u, y)
    if pin:
        d.box(box, u - half, y - half, u + half, y + half)


def power_pins(d, vss, vdd):
    """The vss and vdd ports, each text at (x, y) on its Metal1 rail in a pin 0.6 um wide."""
    for name, (x, y), half in (("vss", vss, 0.2), ("vdd", vdd, 0.4)):
        d.text(M1_TEXT, name, x, y)
        d.box(M1_PIN, x - 0.3, y - half, x + 0.3, y + half)


def strap(d, x, ys):
    """A Metal2 strap 0.3 um wide across rails at these heights, with a Via1 on each."""
    d.box(METAL2, x - 0.15, min(ys) - 0.25, x + 0.15, max(ys) + 0.25)
    for y in ys:
        via1(d, x, y)


def inset_rails(d, left, right, y, rail_top, ntap, p_bot):
    """Substrate tap and vss rail at the bottom of a row from y, NWell tap and
    vdd rail on top, the taps 0.3 um in from the rails' ends."""
    width = "%gu" % round(right - left - 0.6, 3)
    d.pcell("ptap1", {"w": width, "l": "0.3u"}, left + 0.3, y + 0.10)
    d.box(METAL1, left, y, right, y + rail_top)
    d.pcell("ntap1", {"w": width, "l": "1u"}, left + 0.3, y + ntap)
    d.box(METAL1, left, y + ntap, right, y + ntap + 1.0)
    d.box(NWELL, left + 0.06, y + p_bot - 0.31, right - 0.06, y + ntap + 1.24)


def rails(d):
    """Substrate tap and vss rail at the bottom, NWell tap and vdd rail on top."""
    d.pcell("ptap1", {"w": "%gu" % (2 * HALF), "l": "0.3u"}, -HALF, 0.10)
    d.box(METAL1, -HALF - 0.60, 0.0, HALF + 0.60, RAIL_TOP)
    nt = YP_TOP + 0.70
    d.pcell("ntap1", {"w": "%gu" % (2 * HALF), "l": "1u"}, -HALF, nt)
    d.box(METAL1, -HALF, nt, HALF, nt + 1.0)
    d.vdd_rail = nt + 0.03
    d.box(NWELL, -HALF - 0.24, YP_BOT - 0.31, HALF + 0.24, nt + 1.24)
    d.text(M1_TEXT, "vss", -HALF + 0.3, RAIL_TOP / 2)
    d.box(M1_PIN, -HALF, 0.05, -HALF + 0.6, RAIL_TOP - 0.05)
    d.text(M1_TEXT, "vdd", -HALF + 0.3, nt + 0.5)
    d.box(M1_PIN, -HALF + 0.1, nt + 0.1, -HALF + 0.7, nt + 0.9)
    return nt + 1.24


# nets of each half: the right half is the blb side, the left the bl side
NETS = {
    "r": {"bl": "blb", "q": "qb", "qb": "q", "qi": "qbi", "hold": "hold0", "dat": "dat", "rdo": "blbi"},
    "l": {"bl": "bl", "q": "q", "qb": "qb", "qi": "qi", "hold": "hold1", "dat": "datb", "rdo": "bli"},
}
COL_BL = 1.10             # bitline column beside the restore NAND
U_TRUNK = G_CAP + 1.40    # bitline trunk from the capacitor's top plate


def centre(d):
    """The restore NAND on the centre line, the bl and blb columns beside it,
    rs_n, and the crossing of q and qb."""
    d.trans = d.pya.DTrans()
    gn = Geo(d, "nmos", RSN_W, RS_L, 1)
    gp = Geo(d, "pmos", RSP_W, RS_L, 1)
    # nMOS rs_n | bl | rsm | blb | vss, rsm on the centre line
    rsn1 = Mos(d, gn, -gn.strips[1][0], "n")
    rsn2 = Mos(d, gn, -gn.strips[0][0], "n")
    # pMOS vdd | bl | rs_n | blb | vdd, rs_n on the centre line
    rsp1 = Mos(d, gp, -gp.strips[1][0], "p")
    rsp2 = Mos(d, gp, -gp.strips[0][0], "p")
    to_rail(d, rsn2, 1)
    to_rail(d, rsp1, 0)
    to_rail(d, rsp2, 1)
    widen(d, rsn1.strips[1])
    # bl and blb: a Metal2 column each from the nMOS gate to the pMOS gate
    for x, n, p in ((-COL_BL, rsn1, rsp1), (COL_BL, rsn2, rsp2)):
        gate(d, n, [0], x)
        gate(d, p, [0], x)
        m2(d, x, YN_GATE, YP_GATE)
        via2(d, x, Y_BL)
    label(d, "bl", -COL_BL, Y_JOG, pin=False)
    label(d, "blb", COL_BL, Y_JOG, pin=False)
    # rs_n: from the nMOS stack's end up, over, and up to the pMOS pair's middle
    a = strip_pin(d, rsn1, 0)
    b = strip_pin(d, rsp1, 1)
    m2(d, a[0], a[1], Y_JOG)
    m2h(d, Y_JOG, a[0], b[0])
    m2(d, b[0], Y_JOG, b[1])
    label(d, "rs_n", b[0], Y_JOG + PITCH)
    # q: Metal4 from the left Q track to the right QB track
    via3(d, -LINK, Y_Q)
    m4(d, -LINK, Y_Q, -LINK, Y_LINK)
    m4(d, -LINK, Y_LINK, LINK, Y_LINK)
    m4(d, LINK, Y_LINK, LINK, Y_QB)
    via3(d, LINK, Y_QB)
    # qb: Metal2 and Metal3 from the right Q track to the left QB track
    via2(d, LINK, Y_Q)
    m2(d, LINK, Y_LINK, Y_Q)
    via2(d, LINK, Y_LINK)
    m3(d, Y_LINK, -LINK, LINK)
    via2(d, -LINK, Y_LINK)
    m2(d, -LINK, Y_QB, Y_LINK)
    via2(d, -LINK, Y_QB)


def half(d, side, cap_y):
    """One half of the cell: side "r" (x = u, blb side) or "l" (x = -u, bl side)."""
    d.trans = d.pya.DTrans(d.pya.DTrans.M90 if side == "l" else d.pya.DTrans.R0)
    net = NETS[side]
    g_rdn = Geo(d, "nmos", RDN_W, RD_L, 1)
    g_rdp = Geo(d, "pmos", RDP_W, RD_L, RDP_NG)
    g_sqn = Geo(d, "nmos", SQN_W, SQ_L, 1)
    g_sqp = Geo(d, "pmos", SQP_W, SQ_L, 1)
    g_hn = Geo(d, "nmos", HN_W, H_L, 1)
    g_hp = Geo(d, "pmos", HP_W, H_L, 1)
    g_pd = Geo(d, "nmos", PD_W, PD_L, 1)
    g_ax = Geo(d, "nmos", AX_W, AX_L, 1)
    g_pu = Geo(d, "pmos", PU_W, PU_L, 1)
    g_wn = Geo(d, "nmos", WN_W, WN_L, WN_NG)
    g_we = Geo(d, "nmos", WE_W, WE_L, WE_NG)
    g_wp = Geo(d, "pmos", WP_W, WP_L, 1)
    g_wq = Geo(d, "pmos", WQ_W, WQ_L, 1)
    g_pre = Geo(d, "pmos", PRE_W, PRE_L, PRE_NG)

    # read detector input inverter, bl in: vss | out and vdd | out | vdd,
    # the vss strip under the bl column
    u = COL_BL - g_rdn.strips[0][0]
    rdn = Mos(d, g_rdn, u, "n")
    rdp = Mos(d, g_rdp, u, "p")
    to_rail(d, rdn, 0)
    to_rail(d, rdp, 0)
    to_rail(d, rdp, 2)
    gate(d, rdn, [0], COL_BL)
    gate(d, rdp, range(RDP_NG), COL_BL)
    a = strip_pin(d, rdn, 1)
    b = strip_pin(d, rdp, 1)
    m2(d, a[0], a[1], b[1])
    label(d, net["rdo"], a[0], Y_JOG)

    # write detector inverter, q in: vss | qi and vdd | qi, gate column inside
    u = max(rdn.u1, rdp.u1) + 0.38
    col_q = u - 0.30
    sqn = Mos(d, g_sqn, u, "n")
    sqp = Mos(d, g_sqp, u, "p")
    to_rail(d, sqn, 0)
    to_rail(d, sqp, 0)
    gate(d, sqn, [0], col_q)
    gate(d, sqp, [0], col_q)
    m2(d, col_q, YN_GATE, YP_GATE)
    via2(d, col_q, Y_Q)
    a = strip_pin(d, sqn, 1)
    b = strip_pin(d, sqp, 1)
    m2(d, a[0], a[1], b[1])
    col_qi_out = a[0]
    if side == "l":
        label(d, "q", col_q, Y_JOG, pin=False)
    else:
        label(d, "qb", col_q, Y_JOG, pin=False)

    # NOR2 on qi and qb: nMOS vss | hold | vss, pMOS vdd | hm | hold,
    # qi gates inside, qb gates outside
    u = col_qi_out + 0.74
    col_qi = u - 0.30
    ha = Mos(d, g_hn, u, "n")
    hb = Mos(d, g_hn, u + g_hn.pitch, "n")
    hc = Mos(d, g_hp, u, "p")
    hd = Mos(d, g_hp, u + g_hp.pitch, "p")
    to_rail(d, ha, 0)
    to_rail(d, hb, 1)
    to_rail(d, hc, 0)
    gate(d, ha, [0], col_qi)
    gate(d, hc, [0], col_qi)
    m2(d, col_qi, YN_GATE, YP_GATE)
    m2h(d, Y_JOG, col_qi_out, col_qi)
    col_qb = max(hb.u1, hd.u1) + 0.30
    gate(d, hb, [0], col_qb)
    gate(d, hd, [0], col_qb)
    m2(d, col_qb, YN_GATE, YP_GATE)
    via2(d, col_qb, Y_QB)
    a = strip_pin(d, ha, 1)
    b = strip_pin(d, hd, 1)
    m2(d, a[0], a[1], Y_JOG)
    m2h(d, Y_JOG, a[0], b[0])
    m2(d, b[0], Y_JOG, b[1])
    label(d, net["hold"], b[0], Y_JOG + PITCH)

    # the cell's side: pull-down and access device vss | q | bl, pull-up
    # q | vdd with its q strip over the nMOS one
    u = col_qb + 0.30
    pd = Mos(d, g_pd, u, "n")
    ax = Mos(d, g_ax, u + g_pd.pitch, "n")
    pu = Mos(d, g_pu, pd.strips[1][0] - g_pu.strips[0][0], "p")
    to_rail(d, pd, 0)
    to_rail(d, pu, 1)
    gate(d, pd, [0], col_qb)
    gate(d, pu, [0], col_qb)
    a = strip_pin(d, pd, 1)
    b = strip_pin(d, pu, 0)
    m2(d, a[0], a[1], b[1])
    via2(d, a[0], Y_Q)
    col_q_cell = a[0]
    col_wl = ax.u1 + 0.30
    drop(d, gate(d, ax, [0], col_wl), Y_WL)
    bl_pins = [strip_pin(d, ax, 1)]

    # write driver: nMOS wn | we sharing a wn strip, the bitline on wn's odd
    # strips and vss on we's; pMOS bl | wp | vdd
    col_dat = col_wl + 0.51
    u = col_dat + 0.30
    wn = Mos(d, g_wn, u, "n")
    we = Mos(d, g_we, u + WN_NG * g_wn.pitch, "n")
    inner = [strip_pin(d, wn, i, end="far") for i in range(0, WN_NG + 1, 2)]
    inner += [strip_pin(d, we, i, end="far") for i in range(0, WE_NG + 1, 2)]
    m2h(d, inner[0][1], inner[0][0], inner[-1][0])
    for i in range(1, WE_NG, 2):
        to_rail(d, we, i)
    bl_bar = [strip_pin(d, wn, i) for i in range(1, WN_NG, 2)]
    m2h(d, bl_bar[0][1], bl_bar[0][0], bl_bar[-1][0])
    bl_pins.append(bl_bar[0])
    gate(d, wn, range(WN_NG), col_dat)
    col_wen = we.u1 + 0.30
    drop(d, gate(d, we, range(WE_NG), col_wen), Y_WEN)
    wp = Mos(d, g_wp, u, "p")
    wq = Mos(d, g_wq, u + g_wp.pitch, "p")
    to_rail(d, wq, 1)
    gate(d, wp, [0], col_dat)
    m2(d, col_dat, YN_GATE, YP_GATE)
    label(d, net["dat"], col_dat, Y_JOG)
    col_wenn = wq.u1 + 0.30
    drop(d, gate(d, wq, [0], col_wenn), Y_WENN)
    bl_pins.append(strip_pin(d, wp, 0))

    # precharge: vdd on the even strips, the bitline on the odd ones
    pre = Mos(d, g_pre, col_wenn + 0.48, "p")
    for i in range(0, PRE_NG + 1, 2):
        to_rail(d, pre, i)
    bar = [strip_pin(d, pre, i) for i in range(1, PRE_NG, 2)]
    m2h(d, bar[0][1], bar[0][0], bar[-1][0])
    bl_pins.append(bar[0])
    col_pren = pre.u1 + 0.30
    drop(d, gate(d, pre, range(PRE_NG), col_pren), Y_PREN)

    # tracks
    for pin in bl_pins:
        drop(d, pin, Y_BL)
    m3(d, Y_BL, COL_BL, max(p[0] for p in bl_pins))
    m3(d, Y_Q, LINK, col_q_cell)
    m3(d, Y_QB, LINK, col_qb)
    for y, col in ((Y_WL, col_wl), (Y_WEN, col_wen), (Y_WENN, col_wenn), (Y_PREN, col_pren)):
        m3(d, y, 0.0, col)
    if side == "r":
        label(d, "wl", col_wl, (YN_GATE + Y_WL) / 2)
        label(d, "wen", col_wen, (YN_GATE + Y_WEN) / 2)
        label(d, "wen_n", col_wenn, (YP_GATE + Y_WENN) / 2)
        label(d, "pre_n", col_pren, (YP_GATE + Y_PREN) / 2)

    # bitline capacitor: top plate on TopMetal1 to a via stack below the
    # bottom plate, then a Metal4 trunk down to the bitline track
    y = cap_y - 1.30
    d.pcell("via_stack", {"b_layer": "Metal4", "t_layer": "TopMetal1"}, U_TRUNK, y)
    d.box(TOPMETAL1, U_TRUNK - 0.82, y - 0.82, U_TRUNK + 0.82, cap_y + 1.55)
    m4(d, U_TRUNK, Y_BL, U_TRUNK, y, width=0.30)
    via3(d, U_TRUNK, Y_BL)
    # bottom plate: Metal5 down the outer edge to the vss rail
    x = G_CAP + CAP_W + 0.25
    d.pcell("via_stack", {"b_layer": "Metal1", "t_layer": "Metal5"}, x, RAIL_TOP / 2)
    d.box(METAL5, x - 0.35, RAIL_TOP / 2 - 0.31, x + 0.35, cap_y)
    # one pSD over the pMOS row, so that no gap between devices is narrower than pSD.b
    d.box(PSD, 0.0, YP_BOT - 0.30, pre.u1 + 0.30, YP_TOP + 0.30)


# Floor plan, in um, x = 0 on the centre line:
# - bottom, from y = 0: the vss rail on a substrate tap, then the nMOS row,
#   every gate contacted on top;
# - a routing channel: vertical Metal2 from each pin, horizontal Metal3 tracks;
# - the pMOS row in one NWell, every gate contacted below, and the vdd rail
#   on an NWell tap;
# - the two MIM capacitors, side by side in the same orientation; each top
#   plate leaves on TopMetal1 to a via stack and a Metal4 trunk down to its
#   bitline track, and each bottom plate reaches the vss rail on Metal5.
# The right half is drawn in its own coordinate u (x = u) with the nets of
# the blb side; the left half is the same drawing mirrored (x = -u) with the
# bl side's nets. The restore detector's NAND sits on the centre line, and
# q and qb cross there, q on Metal4 and qb on Metal3.
# The committed doc/eg_core_layout.png is generated by --png.
def build(out, png=None):
    pya = load_kit()
    d = Drawing(pya)
    cap_y = rails(d) + 2.0
    centre(d)
    for side in ("r", "l"):
        half(d, side, cap_y)
    d.trans = pya.DTrans()
    for x in (G_CAP, -G_CAP - CAP_W):
        d.pcell("cmim", {"w": "%gu" % CAP_W, "l": "%gu" % CAP_L}, x, cap_y)
    save(pya, d.layout, d.top, out, png)


def save(pya, layout, top, out, png=None, width=600, box=None):
    """Write the layout with top as its only top cell, print its size, and
    draw its picture (or the part in box) width pixels wide if asked."""
    for cell in layout.top_cells():
        if cell.cell_index() != top.cell_index():
            layout.delete_cell(cell.cell_index())
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    opts = pya.SaveLayoutOptions()
    opts.write_context_info = False
    layout.write(out, opts)
    size = top.dbbox()
    print("%s: %.2f x %.2f um, %.0f um2" % (out, size.width(), size.height(), size.area()))
    if png:
        picture(pya, out, png, width, box)


def picture(pya, gds, path, width, box=None):
    view = pya.LayoutView()
    view.load_layout(gds, True)
    lyp = os.path.join(KIT, "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    if box is None:
        view.zoom_fit()
        box = view.box()
    else:
        view.zoom_box(box)
    view.save_image(path, width, int(round(width * box.height() / box.width())))
    print("%s: %d bytes" % (path, os.path.getsize(path)))


def script_parser(doc, out, png):
    """Options of a layout script: the GDS file, and a picture, by default doc/png."""
    ap = argparse.ArgumentParser(description=doc.splitlines()[0])
    ap.add_argument("--out", default=out)
    ap.add_argument("--png", nargs="?", const=os.path.join(ROOT, "doc", png),
                    help="also write a picture of the layout (default doc/%s)" % png)
    return ap


def in_scratch(prefix, draw, *args):
    """Run draw with a TMPDIR of its own, removed afterwards.

    The kit's PCells write and delete a file in TMPDIR for each import, and
    the imports can leave a __pycache__ folder there too.
    """
    tmp = tempfile.mkdtemp(prefix=prefix)
    os.environ["TMPDIR"] = tmp
    tempfile.tempdir = tmp
    try:
        draw(*args)
    finally:
        shutil.rmtree(tmp)


def main():
    args = script_parser(__doc__, "build/gds/eg_core.gds", "eg_core_layout.png").parse_args()
    in_scratch("eventgen-", build, args.out, args.png)


if __name__ == "__main__":
    main()
