# model tests

import math
import pathlib
import shutil
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import agree  # noqa: E402
import keeprail_model as model  # noqa: E402
import block_runs as runs  # noqa: E402
import rail_spline  # noqa: E402
import sweeps  # noqa: E402

TT = runs.Setting("tt", "tt", 0.8, 25.0, CASES, CASES, CASES)


def log(name):
    return (CASES / name).read_text()


def linear_table():
    """x = 100 - 50 V over 0.6 to 1.0 V, so code c decodes to (99.5 - c) / 50 V."""
    rails = np.round(np.arange(0.6, 1.0001, 0.02), 2)
    return model.typical_decode(rails, 100 - 50 * rails)


def point_values(kind, rail):
    pieces = runs.split_log(log(f"model_{kind}.log"), kind)
    reload_text, text = pieces[rail, 25.0]
    values, failed, errors = sweeps.parse_log(text)
    assert not errors
    return values, failed, text


# read the batched logs

def test_log_splits_into_points():
    pieces = runs.split_log(log("model_eg.log"), "eg")
    assert sorted(pieces) == [(0.6, 25.0), (0.8, 25.0)]


def test_repeated_point_fails():
    with pytest.raises(model.ModelError, match="twice"):
        runs.split_log(log("model_eg.log") * 2, "eg")


def test_other_kind_of_log_fails():
    with pytest.raises(model.ModelError, match="holds a line point"):
        runs.split_log(log("model_line.log"), "eg")


def test_eg_point_from_log():
    values, failed, _ = point_values("eg", 0.8)
    result = runs.eg_point(values, failed, TT, model.Point(0.8, 25.0))
    # conversion 1 reads 1, conversion 2 reads 0
    assert result["t_eg"][1] * 1e9 == pytest.approx(29.38095 - 8.999754, abs=1e-4)
    assert result["t_eg"][0] * 1e9 == pytest.approx(77.92723 - 57.52408, abs=1e-4)
    assert 0 < result["t_launch"][1] < 1e-10
    assert 0 < result["t_read"][1] < result["t_eg"][1]


def test_read_ending_at_the_window_is_run_again():
    values, failed, _ = point_values("eg", 0.8)
    times = runs.eg_times(TT, model.Point(0.8, 25.0))
    # stop rises just before go falls, so rbit is still on its way up when it is read
    values["stop1"] = times["t_off1"] - 4e-12
    with pytest.raises(runs.RetryError, match="first conversion"):
        runs.eg_point(values, failed, TT, model.Point(0.8, 25.0))


def test_truncated_eg_log_is_run_again():
    pieces = runs.split_log(log("model_eg_truncated.log"), "eg")
    values, failed, _ = sweeps.parse_log(pieces[0.6, 25.0][1])
    with pytest.raises(runs.RetryError, match="missing"):
        runs.eg_point(values, failed, TT, model.Point(0.6, 25.0))


def test_failed_operating_point_is_run_again_shunted():
    point = model.Point(0.6, 25.0, scale=2)
    again = runs.next_try(point, ["Error: Transient op failed, timestep too small"])
    assert again == model.Point(0.6, 25.0, scale=2, fine=1, shunt=True)
    assert runs.next_try(again, ["Error: Transient op failed, timestep too small"]) is None


def test_time_step_too_small_is_run_again_finer():
    point = model.Point(0.6, 25.0, shunt=True)
    again = runs.next_try(point, ["doAnalyses: TRAN:  Timestep too small; trouble with node vdd"])
    assert again == model.Point(0.6, 25.0, fine=2, shunt=True)


def test_other_errors_are_not_run_again():
    assert runs.next_try(model.Point(0.6, 25.0), ["Error: unknown subckt: eg_core"]) is None


def test_shunt_goes_last_and_only_where_asked():
    points = [model.Point(0.7, 25.0, shunt=True), model.Point(0.8, 25.0), model.Point(0.6, 25.0)]
    assert [p.rail for p in runs.in_order(points)] == [0.8, 0.6, 0.7]
    body = {"run": "tran 1n 10n\n", "measures": ""}
    assert "rshunt" not in runs.section("eg", points[1], body)
    assert f"option rshunt={runs.SHUNT}" in runs.section("eg", points[0], body)


def fake_run(text, status=1):
    def run(folder, name, deck):
        return text, status, 1.0
    return run


def test_part_with_a_failed_operating_point(monkeypatch, tmp_path):
    text = log("model_eg.log").replace("point eg 0.60 25\n",
                                       "point eg 0.60 25\nError: Transient op failed, timestep too small\n")
    monkeypatch.setattr(runs, "run_ngspice", fake_run(text))
    points = [model.Point(0.8, 25.0), model.Point(0.6, 25.0)]
    found, retry, _ = runs.run_part("eg", tmp_path, points, lambda p: "", lambda v, f, p, t, d: "ok", False)
    assert found == {(0.8, 25.0): "ok"}
    assert retry == [model.Point(0.6, 25.0, shunt=True)]
    with pytest.raises(model.ModelError, match="0.60 V 25 C: Error: Transient op failed"):
        runs.run_part("eg", tmp_path, points, lambda p: "", lambda v, f, p, t, d: "ok", True)


def test_part_with_every_point_read_but_a_bad_status_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(runs, "run_ngspice", fake_run(log("model_eg.log")))
    points = [model.Point(0.8, 25.0), model.Point(0.6, 25.0)]
    with pytest.raises(model.ModelError, match="exit status 1 with every point read"):
        runs.run_part("eg", tmp_path, points, lambda p: "", lambda v, f, p, t, d: "ok", False)


# Measured times of CI conversions, in ns: ready1 from time 0, go1, in1, read1
# and stop1 from the first start edge, stopfall1 from its fall, and go2, in2,
# read2 and stop2 from the second start edge.
CI_CONVERSIONS = {
    ("ss_cold", "ss", -40.0, 0.84): (12.828, 8.512, 8.474, 30.938, 39.437, 5.171, 1.672, 1.64, 24.097, 32.62),
    ("ss_cold", "ss", 85.0, 0.60): (43.363, 44.2, 44.063, 136.77, 172.589, 20.235, 6.407, 6.291, 98.945, 134.963),
    ("fs_hot", "fs", -40.0, 0.80): (10.874, 6.268, 6.232, 24.213, 30.411, 4.404, 1.413, 1.382, 19.378, 25.594),
    ("tt", "tt", 25.0, 1.32): (4.872, 0.428, 0.422, 4.211, 5.486, 1.088, 0.428, 0.422, 4.215, 5.497),
}


def ci_conversion(key):
    corner, process, temp, rail = key
    setting = runs.Setting(corner, process, rail, temp, CASES, CASES, CASES)
    point = model.Point(rail, temp)
    times = runs.eg_times(setting, point)
    (ready1, go1, in1, read1, stop1, stopfall1, go2, in2, read2, stop2) = (t * 1e-9 for t in CI_CONVERSIONS[key])
    first, second = times["t_on1"], times["t_on2"]
    values = {"ready1": ready1, "go1": first + go1, "in1": first + in1, "read1": first + read1,
              "stop1": first + stop1, "stopfall1": times["t_off1"] + stopfall1, "go2": second + go2,
              "in2": second + in2, "read2": second + read2, "stop2": second + stop2,
              "rbit1": rail, "rbit2": 0.0}
    return setting, point, values


@pytest.mark.parametrize("key", sorted(CI_CONVERSIONS))
def test_slowest_ci_conversions_fit_their_first_windows(key):
    setting, point, values = ci_conversion(key)
    result = runs.eg_point(values, set(), setting, point)
    assert result["t_eg"][1] == pytest.approx((CI_CONVERSIONS[key][4] - CI_CONVERSIONS[key][1]) * 1e-9)


def test_uncorrected_guess_is_short_at_ss_and_cold(monkeypatch):
    monkeypatch.setattr(runs, "eg_correction", lambda process, temp, rail: 1.0)
    monkeypatch.setattr(runs, "EG_HEADROOM", 1.0)
    setting, point, values = ci_conversion(("ss_cold", "ss", -40.0, 0.84))
    with pytest.raises(runs.RetryError, match="first conversion"):
        runs.eg_point(values, set(), setting, point)


def test_eg_correction_follows_the_fit():
    assert runs.eg_correction("tt", 25, runs.EG_FIT_RAIL) == pytest.approx(math.exp(runs.EG_FIT["base"]))
    # the CI run read 1.58 at ss_cold, -40 C and 0.88 at tt, 85 C, both at 0.84 V
    assert runs.eg_correction("ss", -40, 0.84) == pytest.approx(1.58, abs=0.05)
    assert runs.eg_correction("tt", 85, 0.84) == pytest.approx(0.88, abs=0.05)
    assert runs.eg_correction("ss", 25, 0.8) / runs.eg_correction("tt", 25, 0.8) == pytest.approx(
        math.exp(runs.EG_FIT["ss"]))


def test_eg_window_is_corrected_and_step_is_not():
    setting = runs.Setting("ss_cold", "ss", 0.6, -40.0, CASES, CASES, CASES)
    point = model.Point(0.6, -40.0)
    deck = runs.eg_deck(setting, [point])
    assert f"tran {runs.spice_time(runs.guess(setting, point) / runs.EG_STEPS)} " in deck
    wait = runs.guess(setting, point) * runs.eg_correction("ss", -40.0, 0.6) * runs.EG_HEADROOM
    assert runs.eg_times(setting, point)["t_off1"] == pytest.approx(6e-9 + 2 * wait)


def test_rbit_not_alternating_fails():
    values, failed, _ = point_values("eg", 0.8)
    values["rbit2"] = 0.8
    with pytest.raises(model.ModelError, match="rbit"):
        runs.eg_point(values, failed, TT, model.Point(0.8, 25.0))


def test_line_point_from_log():
    values, failed, _ = point_values("line", 0.8)
    result = runs.line_point(values, failed, model.Point(0.8, 25.0))
    assert result["tapped_fall"] * 1e12 == pytest.approx(378.041, abs=0.01)
    assert result["tapped_rise"] * 1e12 == pytest.approx(370.090, abs=0.01)
    assert result["untapped_fall"] * 1e12 == pytest.approx(309.931, abs=0.01)
    assert result["gate_fall"] * 1e12 == pytest.approx(3802.314 - 3363.771, abs=0.01)
    assert result["t_stop"] * 1e12 == pytest.approx(2234.131 - 1288.877, abs=0.01)
    assert result["slope"] == pytest.approx(1.8158e9, rel=1e-3)


def test_line_point_without_clock_is_run_again():
    values, failed, _ = point_values("line", 0.8)
    del values["clk_rise"]
    with pytest.raises(runs.RetryError, match="clk_rise"):
        runs.line_point(values, failed, model.Point(0.8, 25.0))


def test_noise_point_from_log(tmp_path):
    shutil.copy(CASES / "model_read_noise.txt", tmp_path / "read_noise_0.80_25.txt")
    values, failed, text = point_values("noise", 0.8)
    result = runs.noise_point(values, failed, model.Point(0.8, 25.0), tmp_path, text)
    assert result["stage_noise"] == pytest.approx(4.8649e-3, rel=1e-4)
    assert result["read_current"] == pytest.approx(8.7785e-5, rel=1e-4)


def test_noise_under_klu_fails(tmp_path):
    shutil.copy(CASES / "model_read_noise.txt", tmp_path / "read_noise_0.80_25.txt")
    values, failed, text = point_values("noise", 0.8)
    with pytest.raises(model.ModelError, match="Sparse"):
        runs.noise_point(values, failed, model.Point(0.8, 25.0), tmp_path,
                          text.replace("Using SPARSE 1.3", "Using KLU"))


def test_missing_or_garbled_spectrum_fails(tmp_path):
    with pytest.raises(model.ModelError):
        runs.read_spectrum(tmp_path / "none.txt")
    with pytest.raises(model.ModelError):
        runs.read_spectrum(CASES / "model_read_noise_garbled.txt")


def test_missing_settings_fail():
    with pytest.raises(model.ModelError, match="SIGNOFF_HEADER"):
        runs.setting_from_env({"SIGNOFF_CORNER": "tt"})


# count along the line

def test_arrivals_follow_load_and_edge():
    line = {"tapped_fall": 1.0, "tapped_rise": 2.0, "untapped_fall": 3.0, "untapped_rise": 4.0}
    arrival, taps = model.tap_arrivals(line, taps=(2, 3), stages=4)
    assert arrival.tolist() == [3.0, 5.0, 6.0, 10.0]
    assert taps.tolist() == [5.0, 6.0]


def test_position_between_taps():
    arrivals = [1.0, 2.0, 4.0, 8.0]
    assert model.position(3.0, arrivals) == (2.5, 2, False)
    assert model.position(0.5, arrivals) == (0.5, 0, False)
    assert model.position(6.0, arrivals) == (3.5, 3, False)
    assert model.position(9.0, arrivals) == (4.0, 4, True)


def test_reversals_counted_against_the_rail():
    rails = [0.60, 0.62, 0.64, 0.66, 0.68]
    codes = [10, 9, 9, 10, 8]
    assert model.code_reversals(rails, codes) == 1
    assert model.code_reversals(rails[::-1], codes[::-1]) == 1
    assert model.code_reversals(rails, [10, 9, 9, 8, 8]) == 0


def test_skew_in_percent():
    assert model.skew_pct(101.0, 99.0) == pytest.approx(2.0)
    assert model.skew_pct(99.0, 101.0) == pytest.approx(2.0)


# spline the blocks onto every rail

def test_spline_keeps_a_cubic_and_its_knots():
    knots = np.array(model.SIMULATED_RAILS)
    cubic = lambda v: 4 * v ** 3 - 2 * v ** 2 + v - 3
    rails = np.array(model.RAILS)
    assert np.allclose(rail_spline.spline(knots, cubic(knots), rails), cubic(rails), atol=1e-12)
    wavy = np.sin(9 * knots)
    assert np.allclose(rail_spline.spline(knots, wavy, knots), wavy, atol=1e-12)


def test_spline_refuses_to_extrapolate_or_run_short():
    knots = [0.6, 0.64, 0.68, 0.72]
    with pytest.raises(rail_spline.SplineError, match="outside"):
        rail_spline.spline(knots, [1, 2, 3, 4], [0.74])
    with pytest.raises(rail_spline.SplineError, match="four knots"):
        rail_spline.spline(knots[:3], [1, 2, 3], [0.62])
    with pytest.raises(rail_spline.SplineError, match="rise"):
        rail_spline.spline(knots[::-1], [1, 2, 3, 4], [0.62])


def test_delay_splined_in_its_logarithm():
    knots = np.array(model.SIMULATED_RAILS)
    rails = np.array(model.RAILS)
    delay = lambda v: 2e-9 * np.exp(-6 * v) / (v - 0.35)
    assert np.allclose(rail_spline.through_rails(knots, delay(knots), rails), delay(rails), rtol=1e-4)
    # a quantity crossing zero is splined as it is
    line = lambda v: 1e-12 * (v - 0.9)
    assert np.allclose(rail_spline.through_rails(knots, line(knots), rails), line(rails), atol=1e-20)


def smooth_blocks(rails, temp):
    """Block results following the rail as a real corner does, for the spline tests."""
    eg, line = {}, {}
    for rail in rails:
        t_eg = 20e-9 * math.exp(-6 * (rail - 0.8)) / (rail - 0.35) * 0.45
        eg[rail, temp] = {"t_eg": {1: t_eg * 1.002, 0: t_eg}, "t_launch": {1: 20e-12 / rail, 0: 19e-12 / rail},
                          "t_read": {1: 0.7 * t_eg, 0: 0.7 * t_eg}}
        stage = 370e-12 * math.exp(-5 * (rail - 0.8))
        line[rail, temp] = {"tapped_fall": stage, "tapped_rise": 0.98 * stage, "untapped_fall": 0.82 * stage,
                            "untapped_rise": 0.8 * stage, "gate_fall": 1.15 * stage, "slope": 1.8e9 * rail,
                            "t_stop": 2.5 * stage}
    return eg, line


def test_spread_keeps_simulated_rails_and_fills_the_rest():
    temp = -40.0
    eg, line = smooth_blocks(model.RAILS, temp)
    sampled = {key: value for key, value in eg.items() if key[0] in model.SIMULATED_RAILS}
    sampled[model.TRIM_RAIL, model.TRIM_TEMP] = "trim point"
    spread = model.on_rails(sampled, temp)
    assert spread[model.TRIM_RAIL, model.TRIM_TEMP] == "trim point"
    assert spread[0.64, temp] is sampled[0.64, temp]
    assert set(spread[0.62, temp]) == {"t_eg", "t_launch", "t_read"}
    for rail in model.RAILS:
        for state in model.STATES:
            assert spread[rail, temp]["t_eg"][state] == pytest.approx(eg[rail, temp]["t_eg"][state], rel=1e-4)


def test_spread_codes_match_the_full_grid():
    temp = 25.0
    eg, line = smooth_blocks(model.RAILS, temp)
    keep = lambda results: {key: value for key, value in results.items() if key[0] in model.SIMULATED_RAILS}
    full = model.transfer(eg, line, model.RAILS, temp)
    splined = model.transfer(model.on_rails(keep(eg), temp), model.on_rails(keep(line), temp), model.RAILS, temp)
    assert max(abs(full.x[key] - splined.x[key]) for key in full.x) < 0.01
    assert splined.code == full.code


def test_missing_simulated_rail_fails():
    eg, _ = smooth_blocks(model.SIMULATED_RAILS, 25.0)
    del eg[0.88, 25.0]
    with pytest.raises(model.ModelError, match="0.88 V"):
        model.on_rails(eg, 25.0)
    eg, _ = smooth_blocks(model.SIMULATED_RAILS, 25.0)
    del eg[0.92, 25.0]["t_launch"][0]
    with pytest.raises(model.ModelError, match="t_launch/0"):
        model.on_rails(eg, 25.0)


def test_trim_rail_is_simulated():
    assert model.TRIM_RAIL in model.SIMULATED_RAILS
    assert len(model.SIMULATED_RAILS) == 19
    assert np.allclose(np.diff(model.SIMULATED_RAILS), 0.04)
    assert model.SIMULATED_RAILS[0] == model.RAILS[0] and model.SIMULATED_RAILS[-1] == model.RAILS[-1]


# decode, trim and judge the error

def test_decode_at_bin_centres():
    table = linear_table()
    assert sorted(table) == list(range(50, 70))
    assert table[60] == pytest.approx(0.79)
    assert table[50] == pytest.approx(0.99)
    assert table[69] == pytest.approx(0.61)


def test_rising_transfer_has_no_decode():
    rails = np.array([0.6, 0.7, 0.8])
    with pytest.raises(model.ModelError, match="does not fall"):
        model.typical_decode(rails, 50 + 50 * rails)


def test_decode_extends_the_end_steps():
    table = {10: 1.00, 11: 0.98, 12: 0.96}
    assert model.decode(14, table) == (pytest.approx(0.92), True)
    assert model.decode(8, table) == (pytest.approx(1.04), True)
    assert model.decode(11, table) == (0.98, False)


def test_trim_offset_has_the_right_sign():
    table = linear_table()
    # code 59 decodes to 0.81 V
    assert model.find_trim(62, table, rail=0.81) == -3
    assert model.find_trim(55, table, rail=0.81) == 4
    assert model.find_trim(59, table, rail=0.81) == 0


def test_trimmed_code_saturates():
    assert model.trimmed(120, 20) == 127
    assert model.trimmed(3, -10) == 0


def test_worst_error_in_either_order():
    table = linear_table()
    # 0.80 V reads code 60 (0.79 V, -10 mV) and 0.61 V reads 68 (0.63 V, +20 mV)
    codes, rails = [60, 68], [0.80, 0.61]
    error, rail, outside = model.worst_error(codes, rails, 0, table)
    assert (error, rail, outside) == (pytest.approx(0.02), 0.61, 0)
    error, rail, _ = model.worst_error(codes[::-1], rails[::-1], 0, table)
    assert (error, rail) == (pytest.approx(0.02), 0.61)
    error, rail, _ = model.worst_error([62, 58], [0.80, 0.80], 0, table)
    assert (error, rail) == (pytest.approx(-0.05), 0.80)
    error, rail, _ = model.worst_error([58, 62], [0.80, 0.80], 0, table)
    assert (error, rail) == (pytest.approx(-0.05), 0.80)


def test_trim_removes_a_code_offset():
    table = linear_table()
    rails = [0.61, 0.71, 0.81, 0.91]
    codes = [round(99.5 - 50 * v) + 3 for v in rails]
    trim = model.find_trim(codes[2], table, rail=0.81)
    assert trim == -3
    error, _, _ = model.worst_error(codes, rails, trim, table)
    assert error == pytest.approx(0.0, abs=1e-9)


def test_typical_decode_spans_the_rails_below_the_range():
    # the decode's rails hold every rail of the rows, and its simulated rails
    # hold every simulated rail of the rows, so the spline's knots agree
    assert set(model.RAILS) <= set(model.DECODE_RAILS)
    assert set(model.SIMULATED_RAILS) <= set(model.DECODE_SIMULATED)
    assert model.DECODE_RAILS[0] < model.RAILS[0]
    assert list(model.DECODE_RAILS) == sorted(set(model.DECODE_RAILS))


def test_committed_decode_reaches_below_the_range():
    table = model.read_decode()
    assert min(table.values()) < model.RAILS[0]


def test_decode_table_round_trip(tmp_path):
    table = linear_table()
    path = tmp_path / "decode.csv"
    path.write_text(model.format_decode(table))
    again = model.read_decode(path)
    assert model.decode_drift(table, again) < 1e-5
    assert model.read_decode(CASES / "model_decode_ok.csv")[60] == pytest.approx(0.79)


def test_missing_or_garbled_decode_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no such file"):
        model.read_decode(tmp_path / "decode.csv")
    with pytest.raises(model.ModelError, match="cannot parse"):
        model.read_decode(CASES / "model_decode_garbled.csv")
    with pytest.raises(model.ModelError, match="consecutive"):
        model.read_decode(CASES / "model_decode_gap.csv")


def test_decode_drift():
    committed = {58: 0.83, 59: 0.81}
    assert model.decode_drift({58: 0.832, 59: 0.81}, committed) == pytest.approx(0.002)
    assert model.decode_drift({58: 0.83, 59: 0.809}, committed) == pytest.approx(0.001)
    assert math.isinf(model.decode_drift({58: 0.83}, committed))


# estimate the jitter

def test_charge_noise_of_white_current():
    frequency = np.logspace(3, 12, 181)
    density = np.full_like(frequency, 1e-12)
    window = 10e-9
    # var(Q) = S T / 2 for a one-sided density S
    assert model.charge_noise(frequency, density, window) == pytest.approx(math.sqrt(1e-24 * window / 2), rel=0.02)
    assert model.charge_noise(frequency, density, 4 * window) == pytest.approx(
        2 * model.charge_noise(frequency, density, window), rel=0.02)


def test_charge_noise_of_flicker_current():
    frequency = np.logspace(3, 12, 181)
    density = np.sqrt(1e-18 / frequency)
    window = 1e-14
    # with the window far shorter than the band, var(Q) = T^2 times the integral of K / f
    expected = math.sqrt(1e-18 * window ** 2 * math.log(1e9))
    assert model.charge_noise(frequency, density, window) == pytest.approx(expected, rel=0.02)


def test_jitter_adds_read_and_stages_root_sum_square():
    frequency = np.logspace(3, 12, 181)
    line = {"tapped_fall": 1e-9, "tapped_rise": 1e-9, "untapped_fall": 1e-9, "untapped_rise": 1e-9,
            "slope": 1e9, "t_stop": 0.0}
    key = (0.8, 25.0)
    noise = {key: {"stage_noise": 1e-3, "read_current": 1e-5,
                   "read_spectrum": (frequency, np.full_like(frequency, 1e-12))}}
    eg = {key: {"t_read": {1: 8e-9, 0: 8e-9}}}
    reach = model.Transfer((0.8,), reach={(0.8, 1): 16.5e-9, (0.8, 0): 16.5e-9})
    total, rail, read, stage, passed = model.jitter(eg, {key: line}, noise, reach, (0.8,), 25.0)
    assert stage == pytest.approx(1e-12)
    assert passed == pytest.approx(16.5)
    assert read == pytest.approx(math.sqrt(1e-24 * 8e-9 / 2) / 1e-5, rel=0.02)
    assert total == pytest.approx(math.sqrt(read ** 2 + 16.5 * stage ** 2))


# read the whole circuit's code

def circuit_waves(done_at=150e-9, rbit_high=True, bits=(1, 1, 1, 0)):
    time_axis = np.arange(0, 301) * 1e-9
    step = lambda at: np.where(time_axis >= at, 0.8, 0.0)
    waves = {"time": time_axis, "v(rst_n)": step(50e-9), "v(start)": step(100e-9),
             "v(done)": step(done_at) if done_at else np.zeros_like(time_axis),
             "v(rbit)": step(140e-9) if rbit_high else np.zeros_like(time_axis)}
    for index, bit in enumerate(bits):
        waves[f"v(therm{index})"] = step(140e-9) if bit else np.zeros_like(time_axis)
    return waves


def test_circuit_code_counts_set_taps():
    code, t_conv = agree.circuit_code(circuit_waves(), 0.8, 300e-9)
    assert code == 3
    assert t_conv == pytest.approx(50e-9, abs=1e-9)
    assert agree.circuit_code(circuit_waves(bits=(1, 0, 0, 0)), 0.8, 300e-9)[0] == 1


def test_circuit_code_without_done_fails():
    with pytest.raises(agree.measure.MeasureError, match="done never rose"):
        agree.circuit_code(circuit_waves(done_at=None), 0.8, 300e-9)


def test_circuit_code_after_the_run_fails():
    with pytest.raises(agree.measure.MeasureError, match="before the code was taken"):
        agree.circuit_code(circuit_waves(done_at=280e-9), 0.8, 300e-9)


def test_circuit_read_back_zero_fails():
    with pytest.raises(agree.measure.MeasureError, match="read back 0"):
        agree.circuit_code(circuit_waves(rbit_high=False), 0.8, 300e-9)


# drawn blocks

EXTRACTED = """\
.subckt delay_line in run last tap0 tap1 vdd vss
X0 n1 in vss vss sg13_lv_nmos w=0.15u l=0.25u
C0 n1 vss 2f
C1 n2 n1 1f
C2 tap0 vss 0.5f
.ends
.subckt capture_bank tap0 tap1 clk0 clkb0 vdd vss
C0 tap0 vss 1.5e-15
C1 tap1 vss 3f
C2 clk0 clkb0 7f
+
C3 clk0 vss 6f
.ends
"""


def test_spice_values():
    assert sweeps.spice_value("2f") == pytest.approx(2e-15)
    assert sweeps.spice_value("1.5e-15") == pytest.approx(1.5e-15)
    assert sweeps.spice_value("3p") == pytest.approx(3e-12)
    assert sweeps.spice_value("2meg") == pytest.approx(2e6)
    with pytest.raises(sweeps.RunError):
        sweeps.spice_value("f2")


def test_wire_loads_of_extracted_blocks(monkeypatch):
    monkeypatch.setattr(sweeps, "TAPS", (27, 28))
    tapped, untapped, clk, clkb = sweeps.wire_loads(EXTRACTED)
    # tap0: 0.5 + 1.5 fF, tap1: 3 fF; n1: 2 + 1 fF, n2: 1 fF; coupling counts on both nets
    assert tapped == pytest.approx(2.5e-15)
    assert untapped == pytest.approx(2e-15)
    assert clk == pytest.approx(13e-15)
    assert clkb == pytest.approx(7e-15)


def test_wire_loads_of_schematics_are_zero(monkeypatch):
    monkeypatch.setattr(sweeps, "TAPS", (27, 28))
    assert sweeps.wire_loads(".subckt delay_line in tap0\nxs1 in tap0 vdd vss line_stage\n.ends\n") == (0, 0, 0, 0)


def test_leaf_cells_only_what_the_netlist_lacks():
    text = runs.leaf_cells(".subckt line_stage a y vdd vss\n.ends\n")
    assert ".subckt line_stage" not in text
    assert ".subckt line_gate" in text and ".subckt capture_latch_inv" in text and ".subckt kr_inv4" in text
