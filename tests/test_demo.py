"""keeprail demo script tests"""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import demo  # noqa: E402

CASES = ROOT / "tests" / "cases"


def read_case(name):
    return demo.read_output((CASES / name).read_text(), "tt")


# figures and verdict

def test_converted_run_passes_with_a_missed_row():
    figures, rows, faults, notes = read_case("demo_converted.txt")
    assert faults == [] and notes == []
    assert demo.codes(figures) == {"0.6 V": 38, "0.8 V": 23, "0.9 V": 18, "1.2 V": 11}
    assert rows["energy_1v2"][0] == "missed on the schematic"
    assert demo.outcome(1, figures, faults)[0] == 0


def test_table_marks_the_missed_figure():
    figures, rows, _, _ = read_case("demo_converted.txt")
    text = demo.table(figures, rows, demo.spec_figures(demo.CONFIG))
    lines = text.splitlines()
    assert lines[0].split() == ["Rail", "Code", "Bubbles", "Conversion", "Energy"]
    assert lines[1].split()[:4] == ["0.6", "V", "38", "0"]
    assert "7.828 pJ (missed)" in lines[4]
    assert "missed" not in "\n".join(lines[:4])
    assert "6.889 ns" in lines[4]


def test_failed_post_exits_non_zero():
    figures, rows, faults, _ = read_case("demo_post_failed.txt")
    assert figures == {}
    assert len(faults) == 1 and "rail reads 1.173 V" in faults[0]
    assert rows["energy_1v2"][0] == "not measured"
    status, reason = demo.outcome(1, figures, faults)
    assert status == 1 and reason.startswith("the run failed")


def test_missing_code_exits_non_zero():
    figures, rows, faults, _ = read_case("demo_code_none.txt")
    assert faults == []
    assert demo.codes(figures)["1.2 V"] is None
    assert demo.outcome(0, figures, faults) == (1, "no code at 1.2 V")
    assert "none" in demo.table(figures, rows, {}).splitlines()[4]


def test_empty_or_broken_output_exits_non_zero():
    assert demo.outcome(0, {}, [])[0] == 1
    assert demo.outcome(2, {"code_0v6": "1"}, [])[0] == 1
    assert demo.outcome(None, {}, [])[0] == 1


def test_long_figure_list_is_noted():
    figures, _, faults, notes = demo.read_output("convert tt: code_0v6=37, code_0v8=22 and 4 more\n", "tt")
    assert faults == [] and figures["code_0v8"] == "22"
    assert notes == ["signoff listed only the first 2 figures"]


# progress

def test_phase_follows_the_run_folder(tmp_path):
    assert demo.phase(tmp_path) == "preparing netlists"
    log = tmp_path / "run.log"
    log.write_text("Initial Transient Solution\n")
    assert demo.phase(tmp_path) == "ngspice in the transient"
    log.write_text("Initial Transient Solution\n Reference value :  1.00000e-07\r Reference value :  2.50000e-06\r")
    assert demo.phase(tmp_path) == "ngspice at 2500 ns"
    (tmp_path / "convert.raw").write_text("")
    assert demo.phase(tmp_path) == "writing the waveforms"
    (tmp_path / "post.log").write_text("")
    assert demo.phase(tmp_path) == "measuring the waveforms"


# whole script on recorded output

@pytest.mark.parametrize("name, code, status, shown", [
    ("demo_converted.txt", 1, 0, "7.828 pJ (missed)"),
    ("demo_post_failed.txt", 1, 1, "signoff sim printed:"),
    ("demo_code_none.txt", 0, 1, "demo: no code at 1.2 V"),
])
def test_script_exit_and_report(monkeypatch, capsys, tmp_path, name, code, status, shown):
    output = (CASES / name).read_text()
    monkeypatch.setattr(demo, "run", lambda corner, out, every: (code, output))
    monkeypatch.setattr(sys, "argv", ["demo.py", "--out", str(tmp_path)])
    with pytest.raises(SystemExit) as stop:
        demo.main()
    assert stop.value.code == status
    printed = capsys.readouterr().out
    assert shown in printed
    assert shown in (tmp_path / "demo.log").read_text()
