#!/usr/bin/env python3
"""Event generator control layout"""

import math
import os
import random
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from eventgen import (  # noqa: E402
    METAL1, METAL2, NWELL, PSD,
    Drawing, Geo, in_scratch, label, landing, load_kit, m3, m4, poly_contact, power_pins,
    rail_tie, save, script_parser, via1, via2, via3,
)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = "eg_control"
PORTS = ["go", "rst_n", "stop", "rbit", "ready", "pre_n", "wl", "wen", "wen_n",
         "dat", "datb", "hold0", "hold1", "rs_n", "bli", "blbi", "vdd", "vss"]
RAILS = {"vdd", "vss"}

# widest finger of each row, um
N_FINGER, P_FINGER = 1.20, 1.35

# floor plan, um
COLUMN = 0.51             # column pitch, equal to the PCells' strip pitch
X0 = 1.00                 # first column
PITCH = 0.50              # Metal3 track pitch
WIRE = 0.21               # Metal2 column width
RAIL_TOP = 0.50           # vss rail on Metal1 from the row's bottom
X_VSS, X_VDD = -0.80, -1.60   # Metal2 straps that join the rows' rails


def spice_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    with open(path) as f:
        for raw in f:
            line = raw.rstrip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    return lines


def read_subckts(path):
    """Every .subckt of a file: name to (ports, instance lines)."""
    found = {}
    name = None
    for line in spice_lines(path):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            name = words[1]
            found[name] = (words[2:], [])
        elif key == ".ends":
            name = None
        elif name and key.startswith("x"):
            found[name][1].append(words)
    return found


class Device:
    """One MOS of a gate instance, with the block's net names, in as many
    fingers as its row's widest finger (nMOS, pMOS) needs."""

    def __init__(self, words, nets, fingers=(N_FINGER, P_FINGER), instance=None):
        self.instance = instance
        self.name = words[0]
        self.drain, self.gate, self.source = (nets[w] for w in words[1:4])
        self.kind = "pmos" if "pmos" in words[5] else "nmos"
        sizes = dict(w.split("=") for w in words[6:] if "=" in w)
        self.w = float(sizes["w"].rstrip("u"))
        self.l = float(sizes["l"].rstrip("u"))
        finger = fingers[0] if self.kind == "nmos" else fingers[1]
        self.ng = 1
        while self.w / self.ng > finger + 1e-9:
            self.ng += 1


def expand(lines, gates, joiner=".", fingers=(N_FINGER, P_FINGER)):
    """Gate instances and bare devices of some subcircuit lines, in their
    order, each a name, its type and its devices. A net inside an instance
    is named instance, joiner, net. Instances of other subcircuits are left
    to the caller."""
    found = []
    for words in lines:
        name, kind = words[0], words[-1]
        if kind in gates:
            inner, devices = gates[kind]
            nets = dict(zip(inner, words[1:-1]))
            for device in devices:
                for w in device[1:5]:
                    nets.setdefault(w, name + joiner + w)
            found.append((name, kind, [Device(device, nets, fingers, name) for device in devices]))
        elif "=" in kind:
            nets = {w: w for w in words[1:5]}
            found.append((name, words[5], [Device(words, nets, fingers, name)]))
    return found


def control_netlist():
    """Gate instances of eg_control in netlist order, each a name, its type and its devices."""
    gates = read_subckts(os.path.join(ROOT, "ip", "gates.sp"))
    ports, lines = read_subckts(os.path.join(ROOT, "ip", "eg_control.sp"))[CELL]
    if ports != PORTS:
        raise SystemExit("eg_control ports in ip/eg_control.sp are %s" % " ".join(ports))
    return expand(lines, gates, joiner="_")


class Placed:
    """A device placed on the column grid: its strips' nets, its first
    column and its gate column. The gate sits on a rail strip, just before
    the first strip or just after the last. A device that shares its first
    strip with the one before it leaves that strip's column to it."""

    def __init__(self, device, base, flip, pad, shares=False):
        self.device = device
        self.base = base
        ends = (device.source, device.drain) if flip else (device.drain, device.source)
        self.nets = [ends[i % 2] for i in range(device.ng + 1)]
        self.pad = pad
        self.gate_column = base + pad
        self.end = base + max(pad, device.ng)
        self.shares = shares
        self.local = set()

    def columns(self):
        """(column, net) for every strip and the gate; a rail strip, or one
        whose net goes nowhere else, uses no Metal2."""
        used = [(self.base + i, None if net in RAILS or i in self.local else net)
                for i, net in enumerate(self.nets)
                if self.base + i != self.gate_column and not (self.shares and i == 0)]
        return used + [(self.gate_column, self.device.gate)]


def options(device, column, cursor, last):
    """Every way to place a device with its gate at this column, after the
    cursor or on the last device's last strip."""
    found = []
    for flip in (False, True):
        probe = Placed(device, 0, flip, 0)
        rails = [i for i, net in enumerate(probe.nets) if net in RAILS]
        for pad in rails + [-1, device.ng + 1]:
            if column - pad - (pad < 0) >= cursor:
                found.append(Placed(device, column - pad, flip, pad))
        # the poly bars of both devices must stay clear of the shared strip
        if (last and last.device.kind == device.kind and last.pad < last.device.ng
                and abs(last.device.w / last.device.ng - device.w / device.ng) < 1e-9
                and last.nets[-1] == probe.nets[0]):
            base = last.base + last.device.ng
            for pad in [i for i in rails if i > 0] + [device.ng + 1]:
                if base + pad == column:
                    found.append(Placed(device, base, flip, pad, shares=True))
    return found


class Floor:
    """Columns of both rows: for each column, the net that each row takes up to the tracks."""

    def __init__(self, local):
        self.parts = {"n": {}, "p": {}}
        self.cursor = {"n": 0, "p": 0}
        self.last = {"n": None, "p": None}
        self.local = local
        self.placed = []

    def fits(self, row, placed):
        other = self.parts["p" if row == "n" else "n"]
        for column, net in placed.columns():
            there = other.get(column)
            if net is not None and there is not None and there != net:
                return False
        return True

    def shared(self, row, placed):
        other = self.parts["p" if row == "n" else "n"]
        return sum(1 for column, net in placed.columns() if net is not None and other.get(column) == net)

    def put(self, row, placed):
        for column, net in placed.columns():
            if net is not None:
                self.parts[row][column] = net
        last = self.last[row]
        if placed.shares and placed.nets[0] in self.local:
            last.local.add(last.device.ng)
            placed.local.add(0)
            del self.parts[row][placed.base]
        self.placed.append((row, placed, self.cursor[row], last))
        self.cursor[row] = placed.end + 1
        self.last[row] = placed

    def unput(self, row, placed):
        for column, net in placed.columns():
            if net is not None:
                del self.parts[row][column]
        _, _, self.cursor[row], self.last[row] = self.placed.pop()
        if placed.local:
            self.last[row].local.discard(self.last[row].device.ng)
            self.parts[row][placed.base] = placed.nets[0]
            placed.local.clear()

    def choices(self, row, device, column):
        return options(device, column, self.cursor[row], self.last[row])

    def width(self):
        return 1 + max(placed.end for _, placed, _, _ in self.placed)

    def pair(self, n, p):
        """Places an nMOS and a pMOS on one gate net on one gate column, or
        one after the other where their strips clash."""
        low = min(self.cursor.values()) - 1
        best = None
        for column in range(low, low + 10):
            for pn in self.choices("n", n, column):
                if not self.fits("n", pn):
                    continue
                self.put("n", pn)
                for pp in self.choices("p", p, column):
                    if self.fits("p", pp):
                        score = (max(pn.end, pp.end), -self.shared("p", pp), column)
                        if best is None or score < best[0]:
                            best = (score, pn, pp)
                self.unput("n", pn)
        if best:
            self.put("n", best[1])
            self.put("p", best[2])
        else:
            self.alone("n", n)
            self.alone("p", p)

    def alone(self, row, device):
        """Places a device without a partner where it ends first."""
        column = self.cursor[row] - 1
        while True:
            fitting = [o for o in self.choices(row, device, column) if self.fits(row, o)]
            if fitting:
                self.put(row, min(fitting, key=lambda o: o.end))
                return
            column += 1


def local_nets(instances, keep):
    """Nets on exactly two strips and no gate, which a shared strip joins
    without wire, other than the rails and the nets in keep."""
    strips, gates = {}, set()
    for _, _, devices in instances:
        for device in devices:
            for net in (device.drain, device.source):
                strips[net] = strips.get(net, 0) + (device.ng + 1) // 2 + (device.ng % 2 == 0)
            gates.add(device.gate)
    return {net for net, count in strips.items()
            if count == 2 and net not in gates and net not in keep and net not in RAILS}


def plan(instances, keep=PORTS):
    """Columns of every device of one row, gate by gate, and each gate's
    devices. keep lists the nets that must reach Metal2."""
    floor = Floor(local_nets(instances, keep))
    groups = []
    for name, kind, devices in instances:
        start = len(floor.placed)
        ns = [d for d in devices if d.kind == "nmos"]
        ps = [d for d in devices if d.kind == "pmos"]
        for n in ns:
            partner = next((p for p in ps if p.gate == n.gate), None)
            if partner:
                ps.remove(partner)
                floor.pair(n, partner)
            else:
                floor.alone("n", n)
        for p in ps:
            floor.alone("p", p)
        groups.append((name, kind, [(row, placed) for row, placed, _, _ in floor.placed[start:]]))
    return floor, groups



def wire_estimate(sequence, widths, nets, folds):
    """Half-perimeter wire length, in um, of the gates dealt in this order."""
    share = sum(widths) / folds
    pitch = Rows(0).ntap + 0.5
    where = {}
    done = 0
    for gate in sequence:
        middle = done + widths[gate] / 2
        row = min(int(middle / share), folds - 1)
        x = middle - row * share
        where[gate] = (share - x if row % 2 else x, row)
        done += widths[gate]
    total = 0.0
    for gates in nets.values():
        xs = [where[g][0] for g in gates]
        rows = [where[g][1] for g in gates]
        total += (max(xs) - min(xs)) * COLUMN + (max(rows) - min(rows)) * pitch
    return total


def anneal(sequence, widths, nets, folds, seed, steps=40000):
    """Swaps and moves of gates that shorten the estimated wire."""
    cost = wire_estimate(sequence, widths, nets, folds)
    draw = random.Random(seed)
    for step in range(steps):
        heat = 30.0 * (0.002 ** (step / steps))
        i, j = draw.sample(range(len(sequence)), 2)
        trial = list(sequence)
        if draw.random() < 0.5:
            trial[i], trial[j] = trial[j], trial[i]
        else:
            trial.insert(j, trial.pop(i))
        length = wire_estimate(trial, widths, nets, folds)
        if length <= cost or draw.random() < math.exp((cost - length) / heat):
            sequence, cost = trial, length
    return cost, sequence


def arrange(instances, folds):
    """Gate order that shortens the wires: the best of three seeded
    annealings from the netlist order, so that every run draws the same layout."""
    widths = [row_width([instance]) for instance in instances]
    nets = {}
    for i, (_, _, devices) in enumerate(instances):
        for device in devices:
            for net in (device.drain, device.gate, device.source):
                if net not in RAILS:
                    nets.setdefault(net, set()).add(i)
    nets = {net: gates for net, gates in nets.items() if len(gates) > 1}
    start = list(range(len(instances)))
    print("gate order: %.0f um of estimated wire in netlist order"
          % wire_estimate(start, widths, nets, folds))
    best = None
    for seed in (1, 2, 3):
        found = anneal(start, widths, nets, folds, seed)
        print("gate order: %.0f um after annealing with seed %d" % (found[0], seed))
        if best is None or found[0] < best[0]:
            best = found
    return [instances[i] for i in best[1]]


def fold(instances, folds):
    """Gates dealt into rows of about equal width, every second row running
    right to left so that neighbours stay close."""
    sequence = arrange(instances, folds)
    chunks = []
    for r in range(folds - 1):
        share = row_width(sequence) / (folds - r)
        chunk = []
        while sequence and (not chunk or row_width(chunk + sequence[:1]) - share < share - row_width(chunk)):
            chunk.append(sequence.pop(0))
        chunks.append(chunk)
    chunks.append(sequence)
    return [plan(chunk[::-1] if r % 2 else chunk) for r, chunk in enumerate(chunks)]


def row_width(chunk):
    """Columns that these gates take in one row."""
    floor, _ = plan(chunk)
    return floor.width()


def spans_of(floor):
    """Lowest and highest column of every net that enters the channel."""
    spans = {}
    for row in ("n", "p"):
        for column, net in floor.parts[row].items():
            lo, hi = spans.get(net, (column, column))
            spans[net] = (min(lo, column), max(hi, column))
    return spans


def risers(rows_spans):
    """A Metal4 column for every net in more than one row, where its row
    spans need the least extension. Returns net to column."""
    rows_of = {}
    for r, spans in enumerate(rows_spans):
        for net in spans:
            rows_of.setdefault(net, []).append(r)
    taken = set()
    riser = {}
    for net in sorted((n for n, rs in rows_of.items() if len(rs) > 1),
                      key=lambda n: (-len(rows_of[n]), n)):
        ranges = [rows_spans[r][net] for r in rows_of[net]]
        centre = sum(lo + hi for lo, hi in ranges) / (2 * len(ranges))
        lo = min(lo for lo, _ in ranges)
        hi = max(hi for _, hi in ranges)

        def cost(c):
            return (sum(max(0, a - c) + max(0, c - b) for a, b in ranges), abs(c - centre))
        riser[net] = min((c for c in range(lo, hi + 1) if c not in taken), key=cost)
        taken.add(riser[net])
    return riser


def wanted_spans(floor, spans, riser):
    """Column span of the Metal3 track of every net that spans more than
    one column or meets its riser."""
    wanted = {}
    for net, (lo, hi) in spans.items():
        if net in riser:
            lo, hi = min(lo, riser[net]), max(hi, riser[net])
            if lo == hi:
                hi += 1
        elif lo == hi and all(floor.parts[row].get(lo) == net for row in ("n", "p")):
            continue
        wanted[net] = (lo, hi)
    return wanted


def density(wanted):
    """Tracks that the spans need at their most crowded column."""
    events = sorted([(lo, 1) for lo, _ in wanted.values()] + [(hi + 1, -1) for _, hi in wanted.values()])
    most = crowd = 0
    for _, step in events:
        crowd += step
        most = max(most, crowd)
    return most


def tracks(floor, wanted, rows, pins):
    """A track for every wanted span, from the left, each on the free track
    that adds the least Metal2 to its columns."""
    columns = {}
    for row in ("n", "p"):
        for column, net in floor.parts[row].items():
            columns.setdefault(net, {}).setdefault(column, []).append(pins[row][column][1])
    ends = [-1] * len(rows.track)
    track = {}
    for net, (lo, hi) in sorted(wanted.items(), key=lambda item: (item[1][0], item[0])):
        def cost(i):
            y = rows.track[i]
            return sum(max(0, min(ys) - y) + max(0, y - max(ys)) for ys in columns[net].values())
        i = min((i for i, end in enumerate(ends) if end < lo), key=lambda i: (cost(i), i))
        ends[i] = hi
        track[net] = i
    return track


def x_of(column):
    return X0 + column * COLUMN


class Rows:
    """Heights in a row, from its bottom, with room for at least this many
    tracks over the whole row."""

    def __init__(self, count):
        self.rail_top = RAIL_TOP
        self.n_top = 1.00 + N_FINGER
        self.n_gate = self.n_top + 0.45
        low, high = 0.40, self.n_gate + 0.80 + 0.45 + P_FINGER + 0.70 + 0.60
        extra = max(0, count - int((high - low) / PITCH + 1e-6) - 1)
        self.p_gate = self.n_gate + 0.80 + PITCH * extra
        self.p_bot = self.p_gate + 0.45
        self.p_top = self.p_bot + P_FINGER
        self.ntap = self.p_top + 0.70
        self.vdd_rail = self.ntap + 0.03
        self.top = self.ntap + 1.24
        self.track = [low + PITCH * i for i in range(int((self.ntap + 0.60 - low) / PITCH + 1e-6) + 1)]


def draw_device(d, rows, row, placed):
    """One device with its gate contact and the Metal1 of its strips.
    Returns the pin (x, y) of every strip and of the gate, by column."""
    device = placed.device
    geo = Geo(d, device.kind, device.w, device.l, device.ng)
    u = x_of(placed.base) - geo.strips[0][0]
    y0 = rows.n_top - geo.top if row == "n" else rows.p_bot - geo.bot
    d.pcell(geo.kind, geo.params, u, y0)
    pins = {}

    # connect the strips
    for i, net in enumerate(placed.nets):
        s, b, t = geo.strips[i]
        strip = (s + u, b + y0, t + y0)
        if net in RAILS:
            rail_tie(d, row, strip, rows.rail_top, rows.vdd_rail)
            continue
        y = landing(d, row, strip)
        if i in placed.local:
            continue
        via1(d, strip[0], y)
        pins[placed.base + i] = (strip[0], y)

    # contact the gate
    x = x_of(placed.gate_column)
    y = rows.n_gate if row == "n" else rows.p_gate
    poly_contact(d, x, y, [(f0 + u, f1 + u, fb + y0, ft + y0) for f0, f1, fb, ft in geo.fingers], row)
    pins[placed.gate_column] = (x, y)
    return pins


def rails(d, rows, width, vss=True, vdd=True):
    """Substrate tap and vss rail at the bottom of a row, NWell tap and vdd
    rail on top, each joined to its strap, where the row before has not
    drawn them."""
    if vss:
        d.pcell("ptap1", {"w": "%gu" % width, "l": "0.3u"}, 0.0, 0.10)
        d.box(METAL1, X_VDD - 0.40, 0.0, width + 0.60, rows.rail_top)
        via1(d, X_VSS, RAIL_TOP / 2)
    if vdd:
        d.pcell("ntap1", {"w": "%gu" % width, "l": "1u"}, 0.0, rows.ntap)
        d.box(METAL1, X_VDD - 0.40, rows.ntap, width, rows.ntap + 1.0)
        via1(d, X_VDD, rows.ntap + 0.25)
        via1(d, X_VDD, rows.ntap + 0.75)
    d.box(NWELL, -0.24, rows.p_bot - 0.31, width + 0.24, rows.top)
    d.box(PSD, 0.0, rows.p_bot - 0.30, width, rows.p_top + 0.30)


def m2(d, x, y0, y1, width=WIRE):
    """Vertical Metal2 with room for the vias at both ends."""
    d.box(METAL2, x - width / 2, min(y0, y1) - 0.145, x + width / 2, max(y0, y1) + 0.145)


def channel(d, rows, floor, pins, wanted, reach=(), labelled=None):
    """Metal3 tracks of one row's wanted spans, and Metal2 columns through
    their pins, their tracks and the (column, y) points in reach, with a
    Via2 at each. A rail-tied column goes straight to its rail. Given the
    set of ports labelled so far, the first column of each other port gets
    its label. Returns the track of every net and the Metal2 span of every
    column."""
    track = tracks(floor, wanted, rows, pins)
    for net, i in track.items():
        lo, hi = wanted[net]
        m3(d, rows.track[i], x_of(lo), x_of(hi))
    extra = {}
    for column, y in reach:
        extra.setdefault(column, []).append(y)
    spans = {}
    for column in sorted(set(floor.parts["n"]) | set(floor.parts["p"])):
        there = [(row, floor.parts[row][column]) for row in ("n", "p") if column in floor.parts[row]]
        net = there[0][1]
        x = x_of(column)
        ys = [pins[row][column][1] for row, _ in there]
        if net in RAILS:
            ys.append(rows.ntap + 0.5 if net == "vdd" else rows.rail_top / 2)
            via1(d, x, ys[-1])
        elif net in track:
            ys.append(rows.track[track[net]])
            via2(d, x, ys[-1])
        for y in extra.get(column, []):
            ys.append(y)
            via2(d, x, y)

        # stretch a short column to the minimum Metal2 area (M2.d)
        low, high = min(ys), max(ys)
        if high - low < 0.40:
            middle = round((low + high) / 2, 2)
            low, high = middle - 0.20, middle + 0.20
        m2(d, x, low, high)
        spans[column] = (low, high)
        if labelled is not None and net in PORTS and net not in labelled:
            label(d, net, x, round((low + high) / 2, 2))
            labelled.add(net)
    return track, spans


# Floor plan, in um. Rows are stacked from y = 0, each with the vss rail on a
# substrate tap at the bottom, the nMOS row with its gates contacted on top,
# the pMOS row in one NWell with its gates contacted below, and the vdd rail
# on an NWell tap. Every second row is mirrored, so neighbouring rows share
# a tap and its rail.
# Every pin has a Metal2 column on the strip pitch, and no column carries two
# nets. Metal3 tracks run anywhere over the row, so each column reaches the
# nearest free track of its net. A net in more than one row rises on Metal4,
# and Metal2 straps at the left edge join the rails.
# Each gate instance is a subcell. Its nMOS and pMOS on one input share a
# gate column, and series devices of equal width share a strip.
def build(out, folds, png=None):
    pya = load_kit()
    d = Drawing(pya, CELL)
    folded = fold(control_netlist(), folds)
    rows_spans = [spans_of(floor) for floor, _ in folded]
    riser = risers(rows_spans)
    width = max(x_of(floor.width() - 1) for floor, _ in folded) + X0

    # draw the rows, every second one mirrored onto the rails of the one below
    labelled = set()
    stacked = []
    rails_y = {"vss": [], "vdd": []}
    origin = 0.0
    for r, (floor, groups) in enumerate(folded):
        wanted = wanted_spans(floor, rows_spans[r], riser)
        count = density(wanted)
        rows = Rows(count)
        if r % 2:
            origin += stacked[-1][0].ntap + rows.ntap + 1.0
            d.trans = pya.DTrans(pya.DTrans.M0, pya.DVector(0.0, origin))
        elif r:
            origin -= RAIL_TOP
            d.trans = pya.DTrans(pya.DVector(0.0, origin))
        rails(d, rows, width, vss=r % 2 == 1 or r == 0, vdd=r % 2 == 0)
        rails_y["vss"].append(d.global_y(RAIL_TOP / 2))
        rails_y["vdd"].append(d.global_y(rows.ntap + 0.5))
        print("row %d: %d gates, %d devices, %d columns, %d tracks"
              % (r, len(groups), len(floor.placed), floor.width(), count))

        # draw the gates, one subcell each
        pins = {"n": {}, "p": {}}
        for name, kind, placed in groups:
            cell = d.layout.create_cell("%s_%s" % (CELL, name))
            d.top = cell
            for row, device in placed:
                pins[row].update(draw_device(d, rows, row, device))
            d.top = d.root
            d.place(cell, 0.0)

        # route the columns and tracks
        track, _ = channel(d, rows, floor, pins, wanted, labelled=labelled)
        stacked.append((rows, {net: d.global_y(rows.track[i]) for net, i in track.items()}))
    d.trans = pya.DTrans()

    # raise nets between rows
    for net, column in riser.items():
        x = x_of(column)
        ys = [track[net] for _, track in stacked if net in track]
        for y in ys:
            via3(d, x, y)
        m4(d, x, min(ys), x, max(ys))

    # strap the rails and label the power ports
    for name, x in (("vss", X_VSS), ("vdd", X_VDD)):
        m2(d, x, min(rails_y[name]) - 0.25, max(rails_y[name]) + 0.25, width=0.30)
    power_pins(d, (0.3, RAIL_TOP / 2), (0.4, stacked[0][0].ntap + 0.5))
    missing = [net for net in PORTS if net not in RAILS and net not in labelled]
    if missing:
        raise SystemExit("ports with no Metal2: %s" % " ".join(missing))

    # write the layout
    save(pya, d.layout, d.root, out, png)


def main():
    ap = script_parser(__doc__, "build/gds/eg_control.gds", "eg_control_layout.png")
    ap.add_argument("--rows", type=int, default=4, help="rows of gates")
    args = ap.parse_args()
    in_scratch("eg_control-", build, args.out, args.rows, args.png)


if __name__ == "__main__":
    main()
