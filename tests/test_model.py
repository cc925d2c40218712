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
