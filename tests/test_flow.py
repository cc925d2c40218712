"""keeprail flow script tests"""
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import gates_to_spice  # noqa: E402
import lowrail  # noqa: E402
import reports  # noqa: E402
from gates_to_spice import NetlistError  # noqa: E402
from reports import ReportError  # noqa: E402

CASES = ROOT / "tests" / "cases"


# routing

def test_route_adds_drc_and_antenna_nets():
    assert reports.route_violations(CASES / "flow_route_metrics.json") == 5


@pytest.mark.parametrize("name", ["missing.json", "flow_route_no_antenna.json", "flow_route_garbled.json"])
def test_route_rejects_bad_input(name):
    with pytest.raises(ReportError):
        reports.route_violations(CASES / name)


# slack

def test_slack_hold_worse_than_setup():
    assert reports.worst_slack(CASES / "flow_slack_slow.log") == pytest.approx((12.326, -0.0421))


def test_slack_setup_worse_than_hold():
    assert reports.worst_slack(CASES / "flow_slack_fast.log") == pytest.approx((0.815, 2.5))


@pytest.mark.parametrize("name", ["missing.log", "flow_slack_no_hold.log", "flow_slack_garbled.log",
                                  "flow_slack_inf.log", "flow_slack_unconstrained.log"])
def test_slack_rejects_bad_input(name):
    with pytest.raises(ReportError):
        reports.worst_slack(CASES / name)


# figures

def run_script(slow, fast):
    return subprocess.run([sys.executable, str(ROOT / "flow" / "reports.py"),
                           "--route", str(CASES / "flow_route_metrics.json"),
                           "--slow", str(CASES / slow), "--fast", str(CASES / fast)],
                          capture_output=True, text=True)


def test_script_prints_worst_of_each_corner():
    result = run_script("flow_slack_slow.log", "flow_slack_fast.log")
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert "route_violations = 5" in lines
    assert "slack_slow_ns = -0.0421" in lines
    assert "slack_fast_ns = 0.8150" in lines


def test_script_fails_on_unread_corner():
    result = run_script("flow_slack_slow.log", "flow_slack_no_hold.log")
    assert result.returncode != 0
    assert "slack_fast_ns" not in result.stdout


# gate netlist to SPICE

KIT_CELLS = lowrail.CELLS


def converted(name):
    text = (CASES / name).read_text()
    lines, _ = gates_to_spice.convert(text, gates_to_spice.read_cell_ports(KIT_CELLS))
    return lines


def test_kit_port_order():
    ports = gates_to_spice.read_cell_ports(KIT_CELLS)
    assert ports["sg13g2_inv_1"] == ["Y", "A", "VDD", "VSS"]
    assert ports["sg13g2_dfrbp_1"] == ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]


def test_convert_known_netlist():
    assert converted("flow_gates.v") == [
        ".subckt tiny a_0 a_1 b y q vdd vss",
        "x2 n_0 a_0 a_1 vdd vss sg13g2_nand2_1",
        "xinv_x y n_0 vdd vss sg13g2_inv_1",
        "xff q open_ff_q_n b y vdd vdd vss sg13g2_dfrbp_1",
        ".ends",
    ]


@pytest.mark.parametrize("name", ["flow_gates_unknown_cell.v", "flow_gates_open_input.v",
                                  "flow_gates_garbled.v", "flow_gates_two_ports.v"])
def test_convert_rejects_bad_netlist(name):
    with pytest.raises(NetlistError):
        converted(name)


def test_convert_missing_netlist_fails():
    with pytest.raises(NetlistError):
        gates_to_spice.read_text(CASES / "missing.v")


def test_convert_script_writes_wrapped_subcircuit(tmp_path):
    out = tmp_path / "tiny.sp"
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "gates_to_spice.py"), str(CASES / "flow_gates.v"),
                             "--cells", str(KIT_CELLS), "--out", str(out)], capture_output=True, text=True)
    assert result.returncode == 0
    text = out.read_text()
    assert "xinv_x y n_0 vdd vss sg13g2_inv_1" in text
    assert all(len(line) <= 100 for line in text.splitlines()[1:])


def test_convert_script_fails_on_bad_netlist(tmp_path):
    out = tmp_path / "tiny.sp"
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "gates_to_spice.py"),
                             str(CASES / "flow_gates_open_input.v"), "--cells", str(KIT_CELLS), "--out", str(out)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not out.exists()


# low-rail paths

def test_functions_follow_precedence():
    assert lowrail.evaluate("!((A1*A2)+(B1*B2)+C1)", {"A1": 1, "A2": 1, "B1": 0, "B2": 0, "C1": 0}) == 0
    assert lowrail.evaluate("!((A1*A2)+(B1*B2)+C1)", {"A1": 1, "A2": 0, "B1": 0, "B2": 1, "C1": 0}) == 1
    assert lowrail.evaluate("(!S*A0)+(S*A1)", {"S": 1, "A0": 0, "A1": 1}) == 1
    assert lowrail.evaluate("!A_N*B", {"A_N": 1, "B": 1}) == 0
    assert lowrail.evaluate("CLK * int_GATE", {"CLK": 1, "INT_GATE": 1}) == 1


def test_function_rejects_unknown_pin():
    with pytest.raises(lowrail.TimingError):
        lowrail.evaluate("!(A*B)", {"A": 1})


def test_sensitise_picks_the_reported_sense():
    assert lowrail.sensitise("!(A*B)", ["A", "B"], "A", True, False) == {"B": 1}
    assert lowrail.sensitise("(A^B)", ["A", "B"], "A", True, True) == {"B": 0}
    assert lowrail.sensitise("(A^B)", ["A", "B"], "A", True, False) == {"B": 1}
    with pytest.raises(lowrail.TimingError):
        lowrail.sensitise("(A*B)", ["A", "B"], "A", True, False)


def test_paths_read_and_split():
    paths = lowrail.read_paths(CASES / "flow_paths.rpt")
    assert [(p["group"], p["slack"]) for p in paths] == [("clk", 19.1804), ("path delay", 19.8133),
                                                         ("clk", -0.3)]
    clock, data, capture = lowrail.split_path(paths[0])
    assert [pin for _, pin, _ in clock] == ["clk", "clkbuf_0_clk/A", "clkbuf_0_clk/X", "held[1]$_DFFE_PN0P_/CLK"]
    assert [(edge, pin) for edge, pin, _ in data[1:]] == [("^", "held[1]$_DFFE_PN0P_/Q"), ("^", "_12_/A"),
                                                          ("v", "_12_/Y"), ("v", "code[0]$_DFFE_PN0P_/D")]
    assert capture[-1][1] == "code[0]$_DFFE_PN0P_/CLK"
    stages = lowrail.path_stages(clock, data, capture)
    assert ("_12_", "A", "Y", True, False, "data") in stages


def test_worst_path_in_either_order():
    paths = lowrail.read_paths(CASES / "flow_paths.rpt")
    assert lowrail.worst_path(paths, "clk")["slack"] == -0.3
    assert lowrail.worst_path(paths[::-1], "clk")["slack"] == -0.3
    with pytest.raises(lowrail.TimingError):
        lowrail.worst_path(paths, "done")


@pytest.mark.parametrize("name", ["missing.rpt", "flow_paths_no_slack.rpt"])
def test_paths_reject_bad_report(name):
    with pytest.raises(lowrail.TimingError):
        lowrail.read_paths(CASES / name)


# write the wire parasitics at test time, since no extraction output is committed
WIRES = """*SPEF "ieee 1481-1999"
*DESIGN "tiny"
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 a
*2 n\\[0\\]
*3 _1_

*PORTS
a I

*D_NET *1 0.002
*CONN
*P a I
*END

*D_NET *2 0.0045
*CONN
*I _2_:Y O
*END

*D_NET *3 0.0005
*CONN
*I inv:Y O
*END
"""
WIRES_NO_UNIT = """*SPEF "ieee 1481-1999"
*D_NET *1 0.002
"""


def test_wire_caps_in_farads(tmp_path):
    (tmp_path / "wires.spef").write_text(WIRES)
    caps = lowrail.read_wire_caps(tmp_path / "wires.spef")
    assert caps["a"] == pytest.approx(2e-15)
    assert caps["n[0]"] == pytest.approx(4.5e-15)
    assert caps["_1_"] == pytest.approx(0.5e-15)


@pytest.mark.parametrize("text", [None, WIRES_NO_UNIT])
def test_wire_caps_reject_bad_input(tmp_path, text):
    path = tmp_path / "wires.spef"
    if text is not None:
        path.write_text(text)
    with pytest.raises(lowrail.TimingError):
        lowrail.read_wire_caps(path)
