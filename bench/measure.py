"""keeprail measurements"""
import math
import re

import numpy as np


class MeasureError(Exception):
    """A measurement that cannot be made; the bench must fail."""


# raw files

def read_raw(path):
    """Read an ngspice ASCII raw file into {name: array}, names lower case."""
    try:
        text = open(path).read()
    except OSError as err:
        raise MeasureError(f"cannot read {path}: {err}") from None
    match = re.search(r"^No\. Variables:\s*(\d+)\s*$", text, re.M)
    points = re.search(r"^No\. Points:\s*(\d+)\s*$", text, re.M)
    head = text.find("Variables:\n")
    body = text.find("Values:\n")
    if not match or not points or head < 0 or body < 0:
        raise MeasureError(f"{path} is not an ASCII raw file")
    count, length = int(match.group(1)), int(points.group(1))
    names = []
    for line in text[head + len("Variables:\n"):body].splitlines():
        fields = line.split()
        if len(fields) < 3:
            raise MeasureError(f"{path}: bad variable line {line!r}")
        names.append(fields[1].lower())
    if len(names) != count:
        raise MeasureError(f"{path}: {len(names)} variables listed, {count} declared")
    tokens = text[body + len("Values:\n"):].split()
    if len(tokens) != length * (count + 1):
        raise MeasureError(f"{path}: {len(tokens)} values, expected {length * (count + 1)}")
    try:
        table = np.array(tokens, dtype=float).reshape(length, count + 1)
    except ValueError:
        raise MeasureError(f"{path}: unparsed value") from None
    return {name: table[:, i + 1] for i, name in enumerate(names)}


def signal(waves, name):
    key = name.lower()
    if key not in waves:
        raise MeasureError(f"signal {name} missing from the simulation output")
    return waves[key]


def therm_bits(waves):
    """Thermometer outputs in tap order, as a 2-D array (time, tap)."""
    taps = sorted((int(m.group(1)), name) for name in waves
                  if (m := re.fullmatch(r"v\(therm(\d+)\)", name)))
    if not taps:
        raise MeasureError("no therm outputs in the simulation output")
    if [i for i, _ in taps] != list(range(len(taps))):
        raise MeasureError("therm outputs are not numbered 0 to K-1")
    return np.column_stack([waves[name] for _, name in taps])


# edges

def crossings(time, wave, level, rising):
    """Times where wave crosses level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.size < 2:
        raise MeasureError("waveform too short or mismatched")
    above = wave >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = wave[index], wave[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def value_at(time, wave, when):
    return float(np.interp(when, time, wave))


# thermometer code

def code_of(bits):
    """Number of taps set."""
    return int(np.count_nonzero(bits))


def bubbles(bits):
    """Number of places where a cleared tap sits below a set one."""
    bits = np.asarray(bits, dtype=bool)
    return int(np.count_nonzero(~bits[:-1] & bits[1:]))


def free_taps(bits):
    """Taps below the edge (set) and above it (clear), counted as runs from each end."""
    bits = np.asarray(bits, dtype=bool)
    low = int(np.argmin(bits)) if not bits.all() else bits.size
    high = int(np.argmax(bits[::-1])) if bits.any() else bits.size
    return low, high


def sample_bits(time, bank, when, level):
    row = np.array([value_at(time, bank[:, i], when) for i in range(bank.shape[1])])
    return row > level


# code sampling
# The encoder takes therm two node clocks (40 ns at 50 MHz) after done
# rises, once its two-flop synchroniser has passed done.
SAMPLE_DELAY = 40e-9


def sample_time(conv, delay=SAMPLE_DELAY):
    """When the encoder takes the code; done must still be high then."""
    if conv["done_rise"] is None:
        raise MeasureError("done never rose")
    when = conv["done_rise"] + delay
    if conv["done_fall"] is not None and conv["done_fall"] <= when:
        raise MeasureError(f"done fell {(conv['done_fall'] - conv['done_rise']) * 1e9:.3g} ns after it rose, "
                           f"before the code is taken")
    return when


def settle_time(time, bank, level, t_from, t_to, reference):
    """Latest crossing of any therm output between t_from and t_to, from reference."""
    latest = -math.inf
    for i in range(bank.shape[1]):
        edges = np.concatenate((crossings(time, bank[:, i], level, True),
                                crossings(time, bank[:, i], level, False)))
        edges = edges[(edges > t_from) & (edges <= t_to)]
        if edges.size:
            latest = max(latest, float(edges.max()))
    return latest - reference


# conversions

def conversions(time, start, done, level, after=-math.inf):
    """Start rise, done rise and done fall of each conversion, in order.

    A conversion is a start rise after `after`; its done rise is the first one after it,
    and its done fall the first after that, both before the next start.
    Missing edges are None.
    """
    starts = crossings(time, start, level, True)
    starts = starts[starts > after]
    rises = crossings(time, done, level, True)
    falls = crossings(time, done, level, False)
    found = []
    for n, t_start in enumerate(starts):
        t_next = starts[n + 1] if n + 1 < len(starts) else math.inf
        later = rises[(rises > t_start) & (rises < t_next)]
        t_rise = float(later[0]) if later.size else None
        t_fall = None
        if t_rise is not None:
            falls_after = falls[(falls > t_rise) & (falls < t_next)]
            t_fall = float(falls_after[0]) if falls_after.size else None
        found.append({"start": float(t_start), "done_rise": t_rise, "done_fall": t_fall})
    return found


def reset_release(time, rst_n, level):
    """Time at which rst_n last rose; edges before it belong to the power-up."""
    rises = crossings(time, rst_n, level, True)
    if rises.size == 0:
        raise MeasureError("rst_n never rose")
    return float(rises[-1])


def func_errors(waves, vdd, expected=3, read_back=(1, 0, 1), least_free=4):
    """Errors of the power-up and three-conversion test, with the codes read."""
    time = signal(waves, "time")
    level = vdd / 2
    bank = therm_bits(waves)
    start, done, rbit = signal(waves, "v(start)"), signal(waves, "v(done)"), signal(waves, "v(rbit)")
    released = reset_release(time, signal(waves, "v(rst_n)"), level)
    found = conversions(time, start, done, level, after=released)
    errors = []
    codes = []
    if len(found) != expected:
        errors.append(f"{len(found)} conversions started, {expected} expected")
    for n, conv in enumerate(found[:expected]):
        tag = f"conversion {n + 1}"
        if conv["done_rise"] is None:
            errors.append(f"{tag}: done never rose")
            codes.append(None)
            continue
        if conv["done_fall"] is None:
            errors.append(f"{tag}: done never fell")
        try:
            when = sample_time(conv)
        except MeasureError as err:
            errors.append(f"{tag}: {err}")
            codes.append(None)
            continue
        bits = sample_bits(time, bank, when, level)
        codes.append(code_of(bits))
        if bubbles(bits) > 1:
            errors.append(f"{tag}: {bubbles(bits)} bubbles")
        low, high = free_taps(bits)
        if low < least_free:
            errors.append(f"{tag}: {low} free taps at the bottom")
        if high < least_free:
            errors.append(f"{tag}: {high} free taps at the top")
        bit = value_at(time, rbit, when) > level
        if n < len(read_back) and int(bit) != read_back[n]:
            errors.append(f"{tag}: read back {int(bit)}, expected {read_back[n]}")
    known = [c for c in codes if c is not None]
    if len(known) >= 2 and codes[0] is not None:
        if any(abs(codes[0] - c) > 1 for c in known[1:]):
            errors.append(f"first code {codes[0]} more than 1 from the later ones {known[1:]}")
    return errors, codes, found


# event generator bench

def eventgen_cycles(time, vdd, found, rbit, bl, blb, wl, rdd, expected=3, read_back=(1, 0, 1)):
    """Per conversion: t_eg, read start level, read trip level, cut level and read share.

    The read starts at the last word-line rise before stop; the trip is the
    falling bitline's level, over the rail, when rdd crosses half rail, and
    the cut its level when the word line has fallen to half rail.
    """
    level = vdd / 2
    errors = []
    cycles = []
    if len(found) != expected:
        errors.append(f"{len(found)} conversions, {expected} expected")
    wl_rises = crossings(time, wl, level, True)
    wl_falls = crossings(time, wl, level, False)
    rdd_rises = crossings(time, rdd, level, True)
    for n, conv in enumerate(found[:expected]):
        tag = f"conversion {n + 1}"
        if conv["done_rise"] is None:
            errors.append(f"{tag}: stop never rose")
            continue
        go, stop = conv["start"], conv["done_rise"]
        reads = wl_rises[(wl_rises > go) & (wl_rises < stop)]
        trips = rdd_rises[(rdd_rises > go) & (rdd_rises < stop)]
        if reads.size < 2:
            errors.append(f"{tag}: {reads.size} word-line pulses before stop, 2 expected")
            continue
        if trips.size == 0:
            errors.append(f"{tag}: read detector never tripped")
            continue
        read, trip = float(reads[-1]), float(trips[-1])
        if not read < trip:
            errors.append(f"{tag}: read detector tripped before the read began")
            continue
        cuts = wl_falls[wl_falls > read]
        if cuts.size == 0:
            errors.append(f"{tag}: word line never fell after the read")
            continue
        low = lambda when: min(value_at(time, bl, when), value_at(time, blb, when)) / vdd
        start_level, trip_level, cut_level = low(read), low(trip), low(float(cuts[0]))
        t_eg = stop - go
        cycles.append({"t_eg": t_eg, "read_start": start_level, "trip": trip_level, "cut": cut_level,
                       "share": (stop - read) / t_eg})
        later = conv["done_fall"] if conv["done_fall"] is not None else float(time[-1])
        bit = value_at(time, rbit, later) > level
        if n < len(read_back) and int(bit) != read_back[n]:
            errors.append(f"{tag}: read back {int(bit)}, expected {read_back[n]}")
    pick = lambda key, worst: worst(c[key] for c in cycles) if cycles else None
    return {"cycles": cycles, "errors": errors,
            "trip_min_vdd": pick("trip", min), "trip_max_vdd": pick("trip", max),
            "cut_min_vdd": pick("cut", min),
            "read_start_vdd": pick("read_start", min), "read_share": pick("share", min)}


def reset_settled(time, vdd, released, until, bl, blb, q, qb, wl, wen, high=0.9):
    """Time from rst_n rising until word line and enable are low and both bitlines
    are above `high` of the rail, and the lowest level of the cell's high side
    over the rail in that time."""
    time = np.asarray(time, dtype=float)
    after = (time >= released) & (time <= until)
    if not after.any():
        raise MeasureError("no samples between reset release and the first start")
    ready = ((np.asarray(wl) < vdd / 2) & (np.asarray(wen) < vdd / 2)
             & (np.asarray(bl) > high * vdd) & (np.asarray(blb) > high * vdd))
    index = np.nonzero(after)[0]
    waiting = index[~ready[index]]
    if waiting.size and waiting[-1] == index[-1]:
        raise MeasureError("the event generator had not settled after reset when go rose")
    settled = float(time[waiting[-1] + 1]) - released if waiting.size else 0.0
    dip = float(np.min(np.maximum(np.asarray(q)[index], np.asarray(qb)[index]))) / vdd
    return {"settled": settled, "dip": dip}


# reset recovery bench

def recovery_errors(waves, vdd, stalled_at, released_at, least_free=4):
    """Errors of a reset inside a conversion with start held high.

    The first conversion is the reference. The second is cut by rst_n
    between stalled_at and released_at, and the one that follows the
    release must finish with the same code within 1 and read back 1.
    """
    time = signal(waves, "time")
    level = vdd / 2
    bank = therm_bits(waves)
    start, done, rbit = signal(waves, "v(start)"), signal(waves, "v(done)"), signal(waves, "v(rbit)")
    errors = []
    first = conversions(time, start - level, done - level, 0.0, after=0.0)
    first = [c for c in first if c["start"] < stalled_at]
    if not first or first[0]["done_rise"] is None:
        return ["the reference conversion did not finish"], []
    codes = [code_of(sample_bits(time, bank, sample_time(first[0]), level))]
    rises = crossings(time, done, level, True)
    cut = rises[(rises > stalled_at) & (rises < released_at)]
    if cut.size:
        errors.append("done rose while rst_n was low")
    after = rises[rises > released_at]
    if after.size == 0:
        errors.append("no conversion finished after the reset")
        return errors, codes
    falls = crossings(time, done, level, False)
    later = falls[falls > after[0]]
    conv = {"start": released_at, "done_rise": float(after[0]),
            "done_fall": float(later[0]) if later.size else None}
    when = sample_time(conv)
    bits = sample_bits(time, bank, when, level)
    codes.append(code_of(bits))
    if abs(codes[1] - codes[0]) > 1:
        errors.append(f"code {codes[1]} after the reset, {codes[0]} before it")
    if bubbles(bits) > 1:
        errors.append(f"{bubbles(bits)} bubbles after the reset")
    low, high = free_taps(bits)
    if min(low, high) < least_free:
        errors.append(f"{low} free taps at the bottom and {high} at the top after the reset")
    if value_at(time, rbit, when) < level:
        errors.append("read back 0 after the reset, expected 1")
    if conv["done_fall"] is None:
        errors.append("done never fell after the recovered conversion")
    return errors, codes


# conversion bench

def order_margin(codes_by_rail):
    """Least code gap between neighbouring rails; codes fall as the rail rises."""
    rails = sorted(codes_by_rail)
    if len(rails) < 2:
        raise MeasureError("order margin needs at least two rails")
    return min(codes_by_rail[lo] - codes_by_rail[hi] for lo, hi in zip(rails, rails[1:]))


def mean_step_mv(code_low, code_high, rail_low=0.6, rail_high=0.9):
    """Mean rail step per code between two rails, in mV."""
    span = code_low - code_high
    if span <= 0:
        return math.inf
    return (rail_high - rail_low) * 1e3 / span


def first_edge(time, wave, level, rising, t_from, t_to):
    """First crossing of wave in (t_from, t_to]; a missing edge cannot be measured."""
    edges = crossings(time, wave, level, rising)
    edges = edges[(edges > t_from) & (edges <= t_to)]
    if edges.size == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} edge between "
                           f"{t_from * 1e9:.4g} and {t_to * 1e9:.4g} ns")
    return float(edges[0])


def stage_delay(first, last, stages):
    """Mean line stage delay from the edge's arrival at two taps `stages` apart."""
    if stages <= 0:
        raise MeasureError("the two taps must be in line order")
    if not last > first:
        raise MeasureError("the edge reached the later tap first")
    return (last - first) / stages


def leaf_spread(clk_rises, clkb_falls):
    """Skew over the leaves and the largest clk-clkb gap within one leaf, in seconds.

    The skew is the larger of the spreads of the clk rises and of the clkb
    falls over the leaves; the gap is the largest |clk rise - clkb fall| of a leaf.
    """
    rises = np.asarray(clk_rises, dtype=float)
    falls = np.asarray(clkb_falls, dtype=float)
    if rises.size < 2 or rises.shape != falls.shape:
        raise MeasureError("leaf spread needs a clk and a clkb edge of at least two leaves")
    if not (np.all(np.isfinite(rises)) and np.all(np.isfinite(falls))):
        raise MeasureError("a leaf edge is missing")
    skew = max(float(rises.max() - rises.min()), float(falls.max() - falls.min()))
    gap = float(np.max(np.abs(rises - falls)))
    return skew, gap


def data_skew_pct(delays):
    """Spread of the event generator's delay over the conversions, in percent
    of their mean. The read data alternates, so the spread is the difference
    between the bl-side and blb-side reads."""
    delays = [float(value) for value in delays]
    if len(delays) < 2:
        raise MeasureError(f"{len(delays)} conversions, at least 2 needed for the data skew")
    if not all(math.isfinite(value) and value > 0 for value in delays):
        raise MeasureError("event generator delay missing or not positive")
    return (max(delays) - min(delays)) / (sum(delays) / len(delays)) * 100


def charge(time, current, t0, t1):
    """Charge drawn between t0 and t1, in coulombs (trapezoids on the simulation's own points)."""
    if not t0 < t1:
        raise MeasureError("charge window is empty")
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if t0 < time[0] or t1 > time[-1]:
        raise MeasureError("charge window lies outside the simulation")
    inside = (time > t0) & (time < t1)
    t = np.concatenate(([t0], time[inside], [t1]))
    i = np.concatenate(([np.interp(t0, time, current)], current[inside], [np.interp(t1, time, current)]))
    return float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)))


def mean_current(time, current, t0, t1):
    return charge(time, current, t0, t1) / (t1 - t0)


# mismatch decode

def decode_rail(count, table_rails, table_counts, at=0.6):
    """Rail read from a fractional count through one corner's table.

    The decode is linear in ln N about the table's point at `at`, with the
    table's own slope there, so a sample is read on its own corner's curve.
    A count beyond the table's range cannot be decoded.
    """
    rails = np.asarray(table_rails, dtype=float)
    counts = np.asarray(table_counts, dtype=float)
    if rails.size < 3 or rails.shape != counts.shape:
        raise MeasureError("transfer table needs at least three rails")
    if not np.all(np.diff(rails) > 0):
        raise MeasureError("transfer table rails are not increasing")
    if not np.all(counts > 0):
        raise MeasureError("transfer table holds a count that is not positive")
    if not (counts.min() <= count <= counts.max()):
        raise MeasureError(f"count {count:.4g} lies outside the table ({counts.min():.4g} to {counts.max():.4g})")
    if not rails[0] <= at <= rails[-1]:
        raise MeasureError(f"{at} V lies outside the table")
    log_counts = np.log(counts)
    slope = float(np.interp(at, rails, np.gradient(log_counts, rails)))
    if slope >= 0:
        raise MeasureError("transfer table count does not fall with the rail at the decode point")
    nominal = float(np.interp(at, rails, log_counts))
    return at + (math.log(count) - nominal) / slope
