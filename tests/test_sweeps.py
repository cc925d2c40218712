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
    assert set(sweeps.EG_MEASURES) <= set(values)
    assert values["stop2"] == pytest.approx(1.096196e-06)
    go2, stop2 = sweeps.require(values, failed, ("go2", "stop2"), "case")
    assert (stop2 - go2) * 1e9 == pytest.approx(306.11, abs=0.01)


def test_node_listing_is_not_a_measure():
    values, _, _ = sweeps.parse_log(log("eg_measures.log"))
    assert "sup" not in values and "vdd" not in values and "doing" not in values


def test_eg_result_from_log():
    values, failed, _ = sweeps.parse_log(log("eg_measures.log"))
    result = sweeps.eg_result(values, failed, 0.6, "case")
    assert result["t_eg"] * 1e9 == pytest.approx(306.11, abs=0.01)
    assert result["bl_low"] == pytest.approx(0.6076543 / 0.5999808)
    assert 0 < result["read_share"] < 1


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
    values, failed, _ = sweeps.parse_log(log("eg_measures.log"))
    values["rbit2"] = 0.6
    with pytest.raises(sweeps.RunError, match="rbit"):
        sweeps.eg_result(values, failed, 0.6, "case")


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


# read the transfer table

def test_transfer_table_read():
    curves = sweeps.read_transfer(CASES / "transfer_ok.csv")
    assert set(curves) == set(SIGNOFF)
    tt = curves["tt"]
    assert list(tt.vdd) == [0.45, 0.80]
    assert tt.count[1] == pytest.approx(25.594)
    assert tt.t_eg_ns[0] == pytest.approx(569.23)
    assert math.isclose(tt.t_stage_ps[1], 707.12)


@pytest.mark.parametrize("case, message", [
    ("transfer_missing.csv", "no such file"),
    ("transfer_no_fs_hot.csv", "fs_hot"),
    ("transfer_garbled.csv", "cannot parse"),
    ("transfer_nan.csv", "finite"),
    ("transfer_no_header.csv", "header"),
])
def test_transfer_table_rejected(case, message):
    with pytest.raises(sweeps.TableError, match=message):
        sweeps.read_transfer(CASES / case)


# read the sweep results

def test_sweep_csv_read():
    rows = sweeps.read_sweep_csv(CASES / "line_sweep.csv", sweeps.LINE_COLUMNS)
    assert rows[("ss_-40", 0.6)]["t_stage"] == pytest.approx(2670e-12)
    assert rows[("tt_25", 0.8)]["t_stage"] == pytest.approx(707.12e-12)


def test_sweep_csv_rejected():
    with pytest.raises(sweeps.TableError, match="cannot parse"):
        sweeps.read_sweep_csv(CASES / "line_sweep_garbled.csv", sweeps.LINE_COLUMNS)
    with pytest.raises(sweeps.TableError, match="header"):
        sweeps.read_sweep_csv(CASES / "line_sweep.csv", sweeps.EG_COLUMNS)
