"""keeprail measurement tests"""
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"


# raw files

def test_raw_reads_known_values():
    waves = measure.read_raw(CASES / "two_signals_raw.txt")
    assert list(waves["time"]) == [0.0, 1e-9, 2e-9, 3e-9]
    assert waves["v(done)"][1] == pytest.approx(0.4)
    assert waves["i(vmeg)"][3] == pytest.approx(1e-3)


@pytest.mark.parametrize("name", ["missing_raw.txt", "truncated_raw.txt", "garbled_raw.txt"])
def test_raw_rejects_bad_input(name):
    with pytest.raises(MeasureError):
        measure.read_raw(CASES / name)


def test_missing_signal_fails():
    with pytest.raises(MeasureError):
        measure.signal({"time": np.zeros(2)}, "v(done)")


def test_therm_bits_need_every_tap():
    waves = {"v(therm0)": np.zeros(3), "v(therm2)": np.ones(3)}
    with pytest.raises(MeasureError):
        measure.therm_bits(waves)


# edges

def test_crossings_direction_and_time():
    time = np.linspace(0, 4e-9, 401)
    wave = np.where(time < 2e-9, time / 2e-9, 2 - time / 2e-9)
    rise = measure.crossings(time, wave, 0.5, True)
    fall = measure.crossings(time, wave, 0.5, False)
    assert rise == pytest.approx([1e-9], abs=1e-13)
    assert fall == pytest.approx([3e-9], abs=1e-13)


# thermometer code

@pytest.mark.parametrize("bits, count", [
    ("111000", 0), ("110100", 1), ("101010", 2), ("000000", 0), ("011111", 1),
])
def test_bubbles(bits, count):
    assert measure.bubbles([c == "1" for c in bits]) == count


@pytest.mark.parametrize("bits, low, high", [
    ("1111000000", 4, 6), ("1110000000", 3, 7), ("1111111000", 7, 3),
    ("1111111111", 10, 0), ("0000000000", 0, 10),
])
def test_free_taps(bits, low, high):
    assert measure.free_taps([c == "1" for c in bits]) == (low, high)


# power-up and conversion test

def synthetic_func(codes=(20, 20, 20), read_back=(1, 0, 1), taps=40, drop_done=None, extra=None):
    """Three conversions of 100 ns each on a 0.8 V rail, 0.1 ns steps."""
    vdd = 0.8
    time = np.arange(0, 400e-9, 0.1e-9)
    start = np.zeros_like(time)
    done = np.zeros_like(time)
    rbit = np.zeros_like(time)
    bank = np.zeros((time.size, taps))
    for n, code in enumerate(codes):
        t0 = 20e-9 + n * 120e-9
        start[(time >= t0) & (time < t0 + 40e-9)] = vdd
        if n != drop_done:
            high = (time >= t0 + 10e-9) & (time < t0 + 80e-9)
            done[high] = vdd
            rbit[time >= t0 + 10e-9] = vdd * read_back[n]
            bank[np.ix_(high, range(code))] = vdd
            if extra and n in extra:
                for tap in extra[n]:
                    bank[high, tap] = vdd - bank[high, tap]
    rst_n = np.where(time > 10e-9, vdd, 0.0)
    waves = {"time": time, "v(start)": start, "v(done)": done, "v(rbit)": rbit, "v(rst_n)": rst_n}
    for i in range(taps):
        waves[f"v(therm{i})"] = bank[:, i]
    return waves, vdd


def test_func_clean_run_has_no_error():
    waves, vdd = synthetic_func()
    errors, codes, _ = measure.func_errors(waves, vdd)
    assert errors == []
    assert codes == [20, 20, 20]


def test_func_ignores_power_up_glitch():
    waves, vdd = synthetic_func()
    waves["v(start)"][(waves["time"] > 2e-9) & (waves["time"] < 4e-9)] = vdd
    assert measure.func_errors(waves, vdd)[0] == []


def test_func_needs_reset_release():
    waves, vdd = synthetic_func()
    waves["v(rst_n)"][:] = 0.0
    with pytest.raises(MeasureError):
        measure.func_errors(waves, vdd)


def test_func_catches_read_back():
    waves, vdd = synthetic_func(read_back=(1, 1, 1))
    errors, _, _ = measure.func_errors(waves, vdd)
    assert len(errors) == 1 and "read back" in errors[0]


def test_func_catches_missing_done():
    waves, vdd = synthetic_func(drop_done=1)
    errors, _, _ = measure.func_errors(waves, vdd)
    assert any("never rose" in e for e in errors)


def test_func_allows_one_bubble_not_two():
    waves, vdd = synthetic_func(extra={1: [18]})
    assert measure.func_errors(waves, vdd)[0] == []
    waves, vdd = synthetic_func(extra={1: [16, 18]})
    errors, _, _ = measure.func_errors(waves, vdd)
    assert any("bubbles" in e for e in errors)


def test_func_free_taps_at_both_ends():
    waves, vdd = synthetic_func(codes=(3, 3, 3))
    assert sum("bottom" in e for e in measure.func_errors(waves, vdd)[0]) == 3
    waves, vdd = synthetic_func(codes=(37, 37, 37))
    assert sum("top" in e for e in measure.func_errors(waves, vdd)[0]) == 3
    waves, vdd = synthetic_func(codes=(36, 36, 36))
    assert measure.func_errors(waves, vdd)[0] == []


def test_func_first_code_off_by_two():
    waves, vdd = synthetic_func(codes=(22, 20, 20))
    errors, _, _ = measure.func_errors(waves, vdd)
    assert len(errors) == 1 and "first code" in errors[0]
    waves, vdd = synthetic_func(codes=(21, 20, 20))
    assert measure.func_errors(waves, vdd)[0] == []


# conversion figures

def test_order_margin_takes_least_gap_in_rail_order():
    codes = {0.9: 25, 0.6: 40, 1.2: 15, 0.8: 30}
    assert measure.order_margin(codes) == 5
    codes = {0.6: 40, 0.8: 30, 0.9: 29, 1.2: 15}
    assert measure.order_margin(codes) == 1


def test_order_margin_sign_when_swapped():
    assert measure.order_margin({0.6: 30, 0.8: 40, 0.9: 45, 1.2: 50}) == -10


def test_mean_step():
    assert measure.mean_step_mv(40, 25) == pytest.approx(20.0)
    assert measure.mean_step_mv(40, 10) == pytest.approx(10.0)
    assert measure.mean_step_mv(25, 40) == math.inf


def test_charge_of_known_current():
    time = np.linspace(0, 10e-9, 11)
    current = np.full_like(time, 1e-3)
    assert measure.charge(time, current, 2e-9, 3e-9) == pytest.approx(1e-12)
    ramp = time / 10e-9 * 2e-3
    assert measure.charge(time, ramp, 0, 10e-9) == pytest.approx(10e-12)
    assert measure.mean_current(time, ramp, 0, 10e-9) == pytest.approx(1e-3)


def test_charge_window_checks():
    time = np.linspace(0, 10e-9, 11)
    current = np.ones_like(time)
    with pytest.raises(MeasureError):
        measure.charge(time, current, 5e-9, 5e-9)
    with pytest.raises(MeasureError):
        measure.charge(time, current, 5e-9, 20e-9)


# mismatch decode

def table(slope=-3.0, nominal=100.0):
    rails = np.round(np.arange(0.45, 0.8001, 0.05), 3)
    return rails, nominal * np.exp(slope * (rails - 0.6))


def test_decode_known_slope():
    rails, counts = table()
    assert measure.decode_rail(100.0, rails, counts) == pytest.approx(0.6)
    assert measure.decode_rail(100.0 * math.exp(-0.03), rails, counts) == pytest.approx(0.61, abs=1e-4)
    rails, counts = table(slope=-6.0)
    assert measure.decode_rail(100.0 * math.exp(-0.03), rails, counts) == pytest.approx(0.605, abs=1e-4)


def test_decode_on_its_own_corner():
    rails, counts = table(nominal=200.0)
    assert measure.decode_rail(200.0, rails, counts) == pytest.approx(0.6)


def test_decode_rejects_out_of_range_and_wrong_sign():
    rails, counts = table()
    with pytest.raises(MeasureError):
        measure.decode_rail(counts.max() * 1.01, rails, counts)
    with pytest.raises(MeasureError):
        measure.decode_rail(counts.min() * 0.99, rails, counts)
    rails, counts = table(slope=3.0)
    with pytest.raises(MeasureError):
        measure.decode_rail(100.0, rails, counts)


# code sampling

def test_sample_time_after_synchroniser():
    conv = {"start": 0.0, "done_rise": 100e-9, "done_fall": 300e-9}
    assert measure.sample_time(conv) == pytest.approx(140e-9)


def test_sample_time_needs_done_high():
    with pytest.raises(MeasureError):
        measure.sample_time({"start": 0.0, "done_rise": 100e-9, "done_fall": 130e-9})
    with pytest.raises(MeasureError):
        measure.sample_time({"start": 0.0, "done_rise": None, "done_fall": None})


def test_settle_time_takes_the_latest_bit():
    time = np.linspace(0, 100e-9, 1001)
    early = np.where(time > 20e-9, 1.0, 0.0)
    late = np.where(time > 70e-9, 1.0, 0.0)
    for bank in (np.column_stack([early, late]), np.column_stack([late, early])):
        settle = measure.settle_time(time, bank, 0.5, 0.0, 90e-9, 50e-9)
        assert settle == pytest.approx(20e-9, abs=0.2e-9)


# event generator

def eventgen_waves(trip_at=0.45):
    """Three conversions on a synthetic event generator, rail 1 V.

    Each: go at 100 ns steps, a write pulse on wl, a read from 40 ns on,
    the falling bitline a ramp of 1 V per 20 ns, rdd rising when it reaches
    trip_at, stop 2 ns later, and rbit alternating 1, 0, 1.
    """
    time = np.arange(0, 400e-9, 0.1e-9)
    go = np.zeros_like(time)
    stop = np.zeros_like(time)
    wl = np.zeros_like(time)
    rdd = np.zeros_like(time)
    bl = np.ones_like(time)
    blb = np.ones_like(time)
    rbit = np.zeros_like(time)
    for n in range(3):
        t0 = 50e-9 + n * 100e-9
        local = time - t0
        go[(local > 0) & (local < 80e-9)] = 1.0
        wl[(local > 10e-9) & (local < 20e-9)] = 1.0
        ramp = np.clip(1 - (local - 40e-9) / 20e-9, 0, 1)
        t_trip = 40e-9 + (1 - trip_at) * 20e-9
        reading = (local >= 40e-9) & (local < t_trip + 1e-9)
        falling = bl if n % 2 else blb
        falling[reading] = ramp[reading]
        wl[reading] = 1.0
        rdd[(local > t_trip) & (local < 75e-9)] = 1.0
        stop[(local > t_trip + 2e-9) & (local < 85e-9)] = 1.0
        rbit[local > t_trip + 2e-9] = 1.0 - n % 2
    return time, go, stop, rbit, bl, blb, wl, rdd


def test_eventgen_trip_and_share():
    time, go, stop, rbit, bl, blb, wl, rdd = eventgen_waves(0.45)
    found = measure.conversions(time, go - 0.5, stop - 0.5, 0.0)
    report = measure.eventgen_cycles(time, 1.0, found, rbit, bl, blb, wl, rdd)
    assert report["errors"] == []
    assert report["trip_min_vdd"] == pytest.approx(0.45, abs=0.01)
    assert report["read_start_vdd"] == pytest.approx(1.0, abs=0.01)
    t_eg = 40e-9 + 0.55 * 20e-9 + 2e-9
    assert report["cycles"][0]["t_eg"] == pytest.approx(t_eg, abs=0.2e-9)
    assert report["read_share"] == pytest.approx((t_eg - 40e-9) / t_eg, abs=0.01)


def test_eventgen_read_back_must_alternate():
    time, go, stop, rbit, bl, blb, wl, rdd = eventgen_waves()
    found = measure.conversions(time, go - 0.5, stop - 0.5, 0.0)
    report = measure.eventgen_cycles(time, 1.0, found, 1.0 - rbit, bl, blb, wl, rdd)
    assert len(report["errors"]) == 3


def test_eventgen_missing_trip_fails():
    time, go, stop, rbit, bl, blb, wl, rdd = eventgen_waves()
    found = measure.conversions(time, go - 0.5, stop - 0.5, 0.0)
    report = measure.eventgen_cycles(time, 1.0, found, rbit, bl, blb, wl, np.zeros_like(rdd))
    assert any("never tripped" in line for line in report["errors"])


def test_reset_settled_time_and_dip():
    time = np.linspace(0, 100e-9, 1001)
    released = 10e-9
    wl = np.where(time < 15e-9, 1.0, 0.0)
    wen = np.where(time < 12e-9, 1.0, 0.0)
    bl = np.clip((time - 15e-9) / 10e-9, 0, 1)
    blb = np.ones_like(time)
    q = np.zeros_like(time)
    qb = np.where((time > 11e-9) & (time < 13e-9), 0.7, 1.0)
    result = measure.reset_settled(time, 1.0, released, 90e-9, bl, blb, q, qb, wl, wen)
    assert result["settled"] == pytest.approx(14e-9, abs=0.2e-9)
    assert result["dip"] == pytest.approx(0.7)
    with pytest.raises(MeasureError):
        measure.reset_settled(time, 1.0, released, 20e-9, bl, blb, q, qb, wl, wen)


# reset recovery

def recovery_waves(second_code, done_in_reset=False):
    """Reference conversion with code 5 of 10 taps, a reset from 300 to 500 ns,
    and a conversion after it with second_code taps set."""
    time = np.arange(0, 800e-9, 0.5e-9)
    start = np.where(((time > 50e-9) & (time < 150e-9)) | ((time > 290e-9) & (time < 700e-9)), 1.0, 0.0)
    done = np.where(((time > 80e-9) & (time < 200e-9)) | ((time > 540e-9) & (time < 750e-9)), 1.0, 0.0)
    if done_in_reset:
        done[(time > 350e-9) & (time < 360e-9)] = 1.0
    rbit = np.where(time > 540e-9, 1.0, 0.0)
    waves = {"time": time, "v(start)": start, "v(done)": done, "v(rbit)": rbit}
    for i in range(10):
        first = (time > 70e-9) & (time < 200e-9) & (i < 5)
        second = (time > 530e-9) & (time < 750e-9) & (i < second_code)
        waves[f"v(therm{i})"] = np.where(first | second, 1.0, 0.0)
    return waves


def test_recovery_same_code_passes():
    errors, codes = measure.recovery_errors(recovery_waves(5), 1.0, 300e-9, 500e-9)
    assert errors == [] and codes == [5, 5]


@pytest.mark.parametrize("code", [3, 7])
def test_recovery_code_moved_fails(code):
    errors, codes = measure.recovery_errors(recovery_waves(code), 1.0, 300e-9, 500e-9)
    assert codes == [5, code]
    assert any("after the reset" in line for line in errors)


def test_recovery_done_during_reset_fails():
    errors, _ = measure.recovery_errors(recovery_waves(5, done_in_reset=True), 1.0, 300e-9, 500e-9)
    assert "done rose while rst_n was low" in errors


def test_data_skew_known_answer():
    assert measure.data_skew_pct([100e-9, 80e-9, 100e-9]) == pytest.approx(20 / (280 / 3) * 100)


def test_data_skew_order_does_not_matter():
    assert measure.data_skew_pct([80e-9, 100e-9]) == pytest.approx(measure.data_skew_pct([100e-9, 80e-9]))
    assert measure.data_skew_pct([80e-9, 100e-9]) == pytest.approx(20 / 90 * 100)


@pytest.mark.parametrize("delays", [[], [78e-9], [78e-9, float("nan")], [78e-9, -1e-9]])
def test_data_skew_needs_two_good_delays(delays):
    with pytest.raises(measure.MeasureError):
        measure.data_skew_pct(delays)


# stop-tree leaves

def test_first_edge_inside_the_window():
    time = np.arange(101) * 0.1e-9
    wave = np.zeros(101)
    wave[31:71] = 1.0
    assert measure.first_edge(time, wave, 0.5, True, 0, 10e-9) == pytest.approx(3.05e-9)
    assert measure.first_edge(time, wave, 0.5, False, 0, 10e-9) == pytest.approx(7.05e-9)
    with pytest.raises(MeasureError):
        measure.first_edge(time, wave, 0.5, True, 4e-9, 10e-9)


def test_stage_delay_known_answer_and_order():
    assert measure.stage_delay(1e-9, 4.4e-9, 34) == pytest.approx(0.1e-9)
    with pytest.raises(MeasureError):
        measure.stage_delay(4.4e-9, 1e-9, 34)
    with pytest.raises(MeasureError):
        measure.stage_delay(1e-9, 4.4e-9, 0)


def test_leaf_spread_known_answer():
    rises = [10e-12, 14e-12, 12e-12]
    falls = [8e-12, 9e-12, 30e-12]
    skew, gap = measure.leaf_spread(rises, falls)
    assert skew == pytest.approx(22e-12)
    assert gap == pytest.approx(18e-12)


def test_leaf_spread_gap_sign_and_order():
    skew, gap = measure.leaf_spread([20e-12, 10e-12], [10e-12, 20e-12])
    assert skew == pytest.approx(10e-12)
    assert gap == pytest.approx(10e-12)
    assert measure.leaf_spread([10e-12, 20e-12], [20e-12, 10e-12]) == pytest.approx((skew, gap))


@pytest.mark.parametrize("rises, falls", [([1e-12], [1e-12]), ([1e-12, 2e-12], [1e-12]),
                                          ([1e-12, float("nan")], [1e-12, 2e-12])])
def test_leaf_spread_needs_every_leaf(rises, falls):
    with pytest.raises(MeasureError):
        measure.leaf_spread(rises, falls)
