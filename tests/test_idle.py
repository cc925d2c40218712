# idle bench tests

import pathlib
import shutil
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))

import idle  # noqa: E402
import measure  # noqa: E402
from idle import IdleError  # noqa: E402
from measure import MeasureError  # noqa: E402

FAKE = (sys.executable, str(CASES / "idle_fake_ngspice.py"))
BLOCK_CURRENTS = {"start": 0.02e-6, "eg": 0.25e-6, "line": 0.4e-6, "stop": 0.15e-6, "cap": 0.3e-6}


def setting(folder, netlist="idle_netlist.spice"):
    return idle.Setting("ff_hot", CASES / "idle_header.spice", CASES / netlist, pathlib.Path(folder))


def include_lines(deck):
    return [line.split()[1] for line in deck.splitlines() if line.lower().startswith(".include")]


@pytest.fixture
def bench_copy(tmp_path, monkeypatch):
    """The two testbenches beside a stand-in encoder netlist, so the tests need no flow run."""
    bench = tmp_path / "bench"
    bench.mkdir()
    for name in ("idle.sp", "idle_encoder.sp", "keeprail_dut.inc"):
        shutil.copy(ROOT / "bench" / name, bench)
    (tmp_path / "ip").symlink_to(ROOT / "ip")
    encoder = tmp_path / "build" / "encoder" / "keeprail_encoder.sp"
    encoder.parent.mkdir(parents=True)
    encoder.write_text("* stand-in encoder\n.subckt keeprail_encoder vdd vss\n.ends keeprail_encoder\n")
    monkeypatch.setattr(idle, "BENCH", bench)
    run = tmp_path / "run"
    run.mkdir()
    return {"bench": bench, "encoder": encoder, "run": run}


# write the decks

def test_analog_deck_holds_header_netlist_and_no_encoder():
    deck = idle.bench_deck(ROOT / "bench" / "idle.sp", setting("."))
    lines = deck.splitlines()
    assert lines[0] == "* keeprail idle testbench"
    includes = include_lines(deck)
    assert includes[:2] == [str(CASES / "idle_header.spice"), str(CASES / "idle_netlist.spice")]
    assert str(ROOT / "bench" / "keeprail_dut.inc") in includes
    assert not any(name.startswith(str(ROOT / "ip")) for name in includes)
    assert "keeprail_encoder" not in deck
    assert "vmenc" not in deck
    assert ".subckt eventgen " in deck and ".subckt keeprail " in deck
    assert ".subckt eg_core " not in deck


def test_encoder_deck_holds_encoder_and_header(bench_copy):
    deck = idle.bench_deck(bench_copy["bench"] / "idle_encoder.sp", setting(bench_copy["run"]))
    includes = include_lines(deck)
    assert includes[0] == str(CASES / "idle_header.spice")
    assert str(bench_copy["encoder"]) in includes
    assert str(CASES / "idle_netlist.spice") not in includes
    assert "vmenc" in deck and "keeprail_encoder" in deck


def test_missing_encoder_netlist_fails(bench_copy):
    bench_copy["encoder"].unlink()
    with pytest.raises(IdleError, match="flow/netlist.sh"):
        idle.bench_deck(bench_copy["bench"] / "idle_encoder.sp", setting(bench_copy["run"]))


def test_netlist_without_a_cell_fails():
    with pytest.raises(IdleError, match="delay_line"):
        idle.bench_deck(ROOT / "bench" / "idle.sp", setting(".", "idle_netlist_no_line.spice"))


def test_missing_setting_fails(tmp_path):
    with pytest.raises(IdleError, match="SIGNOFF_NETLIST"):
        idle.setting_from_env({"SIGNOFF_CORNER": "ff_hot", "SIGNOFF_HEADER": str(CASES / "idle_header.spice"),
                               "SIGNOFF_DIR": str(tmp_path)})


# work out the figures

def analog_waves(fall_at=1.2e-6, stop=2.2e-6, second_fall=False):
    time = np.linspace(0, stop, int(round(stop / 1e-9)) + 1)
    done = np.where((time > 1.0e-6) & (time < fall_at), 1.32, 0.0)
    if second_fall:
        done = np.where((time > 1.5e-6) & (time < 1.6e-6), 1.32, done)
    waves = {"time": time, "v(vdd)": np.full_like(time, 1.32), "v(done)": done}
    for block, current in BLOCK_CURRENTS.items():
        # a 50 uA burst during the conversion, which the window must leave out
        waves[f"i(vm{block})"] = np.where(time < fall_at + 10e-9, 50e-6, current)
    return waves


def test_analog_currents_known_answer():
    currents, fell = idle.analog_currents(analog_waves())
    assert fell == pytest.approx(1.2e-6, abs=2e-9)
    for block, current in BLOCK_CURRENTS.items():
        assert currents[block] == pytest.approx(current, rel=1e-9)
    assert sum(currents.values()) == pytest.approx(1.12e-6, rel=1e-9)


def test_analog_window_too_close_to_done_fails():
    with pytest.raises(MeasureError, match="100 ns after done fell"):
        idle.analog_currents(analog_waves(fall_at=1.95e-6))


def test_analog_two_conversions_fail():
    with pytest.raises(MeasureError, match="2 times"):
        idle.analog_currents(analog_waves(second_fall=True))


def test_analog_missing_block_current_fails():
    waves = analog_waves()
    del waves["i(vmline)"]
    with pytest.raises(MeasureError, match="vmline"):
        idle.analog_currents(waves)


def test_encoder_current_from_raw():
    leakage, settled = idle.encoder_current(measure.read_raw(CASES / "idle_encoder_raw.txt"))
    assert leakage == pytest.approx(8e-6, rel=1e-9)
    assert settled == pytest.approx(110e-9)


def test_encoder_window_before_rail_settled_fails():
    time = np.linspace(0, 300e-9, 301)
    rail = np.clip((time - 10e-9) / 100e-9, 0, 1) * 1.32
    waves = {"time": time, "v(vdd)": rail, "i(vmenc)": np.full_like(time, 8e-6)}
    with pytest.raises(MeasureError, match="rail settled"):
        idle.encoder_current(waves)


def test_encoder_raw_without_current_fails():
    with pytest.raises(MeasureError, match="vmenc"):
        idle.encoder_current(measure.read_raw(CASES / "idle_encoder_no_current_raw.txt"))


# run both decks

def test_run_prints_figures(bench_copy, capsys):
    assert idle.run_idle(setting(bench_copy["run"]), FAKE + ("ok",)) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if not line.startswith("#"))
    assert float(printed["i_line_ua"]) == pytest.approx(0.4)
    assert float(printed["i_idle_ua"]) == pytest.approx(1.12)
    assert float(printed["encoder_leakage_ua"]) == pytest.approx(8.0)
    assert (bench_copy["run"] / "idle.log").is_file() and (bench_copy["run"] / "idle_encoder.log").is_file()


@pytest.mark.parametrize("mode, reason", [
    ("fail", "exit status 1"), ("fail-encoder", "idle_encoder.log: ngspice exit status 1"),
    ("error", "unknown subckt"), ("no-raw", "cannot read"),
])
def test_failed_run_fails(bench_copy, mode, reason):
    with pytest.raises(IdleError if mode != "no-raw" else MeasureError, match=reason):
        idle.run_idle(setting(bench_copy["run"]), FAKE + (mode,))


def test_main_without_signoff_exits_non_zero(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert idle.main() == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "not set" in error
