# sweep parsing tests

import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import sweeps  # noqa: E402

SIGNOFF = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")


def log(name):
    return (CASES / name).read_text()


# parse ngspice logs

def test_measures_read_from_log():
    values, failed, errors = sweeps.parse_log(log("eg_measures.log"))
    assert not failed and not errors
    assert {"go1", "stop1", "go2", "stop2", "read2"} <= set(values)
    assert values["stop2"] == pytest.approx(1.096196e-06)
    go2, stop2 = sweeps.require(values, failed, ("go2", "stop2"), "case")
    assert (stop2 - go2) * 1e9 == pytest.approx(306.11, abs=0.01)


def test_node_listing_is_not_a_measure():
    values, _, _ = sweeps.parse_log(log("eg_measures.log"))
    assert "sup" not in values and "vdd" not in values and "doing" not in values


def test_eg_result_from_log():
    values, failed, _ = sweeps.parse_log(log("eg_return.log"))
    result = sweeps.eg_result(values, failed, 0.8, "case")
    assert result["t_eg"] * 1e9 == pytest.approx(237.5324 - 218.7987, abs=1e-3)
    assert result["e_eg"] * 1e12 == pytest.approx(1.65785 * 0.8)
    assert 0 < result["read_share"] < 1


def test_go_before_ready_is_an_error():
    values, failed, _ = sweeps.parse_log(log("eg_return.log"))
    values["ready1"] = values["go1"] + 1e-9
    with pytest.raises(sweeps.RunError, match="ready"):
        sweeps.eg_result(values, failed, 0.8, "case")


def test_eg_return_phase_required():
    values, failed, _ = sweeps.parse_log(log("eg_return.log"))
    values["stopfall2"] = values["gofall2"] - 1e-9
    with pytest.raises(sweeps.MeasureError, match="second conversion"):
        sweeps.eg_result(values, failed, 0.8, "case")


def test_failed_measure_is_reported():
    values, failed, errors = sweeps.parse_log(log("eg_short_run.log"))
    assert failed == {"stop2", "late"}
    assert "stop2" not in values
    assert not errors
    with pytest.raises(sweeps.MeasureError, match="stop2"):
        sweeps.require(values, failed, ("go2", "stop2"), "case")
    with pytest.raises(sweeps.MeasureError):
        sweeps.eg_result(values, failed, 0.45, "case")


def test_missing_measure_is_reported():
    values, failed, _ = sweeps.parse_log(log("eg_measures.log"))
    with pytest.raises(sweeps.MeasureError, match="nosuch"):
        sweeps.require(values, failed, ("go2", "nosuch"), "case")


def test_rbit_stuck_is_an_error():
    values, failed, _ = sweeps.parse_log(log("eg_return.log"))
    values["rbit2"] = 0.8
    with pytest.raises(sweeps.RunError, match="rbit"):
        sweeps.eg_result(values, failed, 0.8, "case")


def test_simulator_error_is_reported():
    _, _, errors = sweeps.parse_log(log("op_failed.log"))
    assert any("timestep too small" in e.lower() for e in errors)
    assert not any(e.startswith("Warning") for e in errors)


def test_recovered_operating_point_is_not_an_error():
    values, failed, errors = sweeps.parse_log(log("op_gmin_warning.err"))
    assert values == {} and not failed and not errors


def test_empty_log_has_no_measures():
    values, failed, errors = sweeps.parse_log("")
    assert values == {} and not failed and not errors
    with pytest.raises(sweeps.MeasureError):
        sweeps.require(values, failed, ("go2",), "case")


# time the line stages

def test_line_result_from_log():
    values, failed, errors = sweeps.parse_log(log("line_measures.log"))
    assert not failed and not errors
    result = sweeps.line_result(values, failed, 0.8, "case")
    fall = ((8.823876 - 8.017594) + (10.24325 - 9.437760) + (11.65991 - 10.85512)) / 3
    rise = ((9.437760 - 8.823876) + (10.85512 - 10.24325) + (12.26924 - 11.65991)) / 3
    assert result["tapped_fall"] * 1e9 == pytest.approx(fall, rel=1e-6)
    assert result["tapped_rise"] * 1e9 == pytest.approx(rise, rel=1e-6)
    assert result["untapped_fall"] + result["untapped_rise"] < result["tapped_fall"] + result["tapped_rise"]
    assert result["q_tapped"] > result["q_untapped"] > 0


def test_line_without_return_edge_is_retried():
    values, failed, _ = sweeps.parse_log(log("line_measures.log"))
    failed = failed | {"tback"}
    with pytest.raises(sweeps.MeasureError, match="did not pass"):
        sweeps.line_result(values, failed, 0.8, "case")


# count along the built line

SYNTHETIC = {"tapped_fall": 3.0, "tapped_rise": 1.0, "untapped_fall": 2.0, "untapped_rise": 0.5}


@pytest.mark.parametrize("t_eg, stages, code, past", [
    (9.0, 4 + 2.5 / 3, 2, False),
    (10.75, 6.375, 3, False),
    (13.5, 8.25, 4, False),
    (20.0, 13.6, 4, True),
])
def test_count_along_synthetic_line(t_eg, stages, code, past):
    # Arrivals at stages 1 to 10: 2, 3, 6, 6.5, 9.5, 10, 12, 13, 15, 15.5.
    reached, found, beyond = sweeps.line_count(t_eg, SYNTHETIC, taps=(2, 3, 5, 8), stages=10)
    assert reached == pytest.approx(stages)
    assert found == code
    assert beyond == past


def test_count_along_built_tap_plan():
    uniform = dict.fromkeys(SYNTHETIC, 1.0)
    assert sweeps.TAPS[:3] == (27, 28, 29) and 63 in sweeps.TAPS and 62 not in sweeps.TAPS
    reached, code, beyond = sweeps.line_count(62.5, uniform)
    assert reached == pytest.approx(62.5) and not beyond
    assert code == 35
    assert sweeps.line_count(63.5, uniform)[1] == 36
    assert sweeps.line_count(26.5, uniform)[1] == 0
    assert sweeps.line_count(27.5, uniform)[1] == 1


def test_bad_tap_plan_rejected():
    with pytest.raises(sweeps.RunError, match="tap plan"):
        sweeps.line_count(5.0, SYNTHETIC, taps=(3, 2), stages=10)
    with pytest.raises(sweeps.RunError, match="tap plan"):
        sweeps.line_count(5.0, SYNTHETIC, taps=(2, 11), stages=10)


# read the transfer table

def test_transfer_table_read():
    curves = sweeps.read_transfer(CASES / "transfer_taps_ok.csv")
    assert set(curves) == set(SIGNOFF)
    tt = curves["tt"]
    assert list(tt.vdd) == [0.45, 0.80]
    assert tt.count[1] == pytest.approx(25.594)
    assert tt.t_eg_ns[0] == pytest.approx(569.23)
    assert math.isclose(tt.t_stage_ps[1], 707.12)
    assert tt.t_untapped_ps[1] == pytest.approx(586.91)
    assert tt.stages[1] == pytest.approx(28.153)
    assert list(tt.code) == [149, 20]


@pytest.mark.parametrize("case, message", [
    ("transfer_missing.csv", "no such file"),
    ("transfer_taps_no_fs_hot.csv", "fs_hot"),
    ("transfer_taps_garbled.csv", "cannot parse"),
    ("transfer_taps_nan.csv", "finite"),
    ("transfer_taps_fractional_code.csv", "cannot parse"),
    ("transfer_taps_no_header.csv", "header"),
    ("transfer_ok.csv", "header"),
])
def test_transfer_table_rejected(case, message):
    with pytest.raises(sweeps.TableError, match=message):
        sweeps.read_transfer(CASES / case)


# read the sweep results

def test_sweep_csv_read():
    rows = sweeps.read_sweep_csv(CASES / "line_taps_sweep.csv", sweeps.LINE_COLUMNS)
    assert rows[("ss_-40", 0.6)]["tapped_fall"] == pytest.approx(2900e-12)
    assert rows[("tt_25", 0.8)]["t_stage"] == pytest.approx((805.52 + 611.69) / 2 * 1e-12)
    assert rows[("tt_25", 0.8)]["q_latch"] == pytest.approx(8.9e-15)
    assert rows[("tt_25", 0.8)]["i_untapped"] == pytest.approx(0.25e-9)


def test_sweep_csv_rejected():
    with pytest.raises(sweeps.TableError, match="cannot parse"):
        sweeps.read_sweep_csv(CASES / "line_taps_sweep_garbled.csv", sweeps.LINE_COLUMNS)
    with pytest.raises(sweeps.TableError, match="header"):
        sweeps.read_sweep_csv(CASES / "line_sweep.csv", sweeps.LINE_COLUMNS)


# extracted event generator

def test_extracted_eventgen_needs_both_parts(tmp_path):
    (tmp_path / "eg_core.spice").write_text(".subckt eg_core a\n.ends\n")
    with pytest.raises(sweeps.RunError, match="eg_control"):
        sweeps.extracted_eventgen(tmp_path / "deck", tmp_path)


def test_extracted_eventgen_wraps_the_extraction(tmp_path):
    for cell in ("eg_core", "eg_control"):
        (tmp_path / f"{cell}.spice").write_text(f".subckt {cell} a\n.ends\n")
    text = sweeps.extracted_eventgen(tmp_path / "deck", tmp_path).read_text()
    assert f".include {tmp_path / 'eg_core.spice'}" in text
    assert f".include {tmp_path / 'eg_control.spice'}" in text
    assert ".include eg_core.sp" not in text
    assert ".subckt eventgen" in text
