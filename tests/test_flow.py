import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import run_flow  # noqa: E402
from run_flow import FlowError  # noqa: E402


# WORST SLACK

def test_slacks_of_a_corner_log():
    text = (CASES / "sta_slow.log").read_text()
    assert run_flow.worst_slack(text, "max") == pytest.approx(0.195)
    assert run_flow.worst_slack(text, "min") == pytest.approx(-0.0621)


def test_negative_slack_is_read_with_its_sign():
    assert run_flow.worst_slack("worst slack max -0.2500\n", "max") == pytest.approx(-0.25)


@pytest.mark.parametrize("values", [("0.1000", "-0.3000"), ("-0.3000", "0.1000")])
def test_two_slacks_of_one_side_fail_in_either_order(values):
    text = "".join(f"worst slack max {value}\n" for value in values)
    with pytest.raises(FlowError):
        run_flow.worst_slack(text, "max")


@pytest.mark.parametrize("text", ["", "worst slack min 0.1\n", "worst slack max INF\n", "worst slack max -INF\n",
                                  "worst slack max 0.1.2\n", "worst slack max\n"])
def test_a_missing_or_garbled_slack_fails(text):
    with pytest.raises(FlowError):
        run_flow.worst_slack(text, "max")


def test_a_quiet_corner_log_passes():
    run_flow.no_warnings((CASES / "sta_slow.log").read_text())


@pytest.mark.parametrize("line", ["[WARNING STA-0366] port 'edge[*]' not found.",
                                  "[ERROR STA-0100] unsupported object type Port.",
                                  "Warning: flow/tatrec_ctrl.sdc line 40, no clocks match 'clk_ctrl'.",
                                  "Error: sta.tcl, 7 STA-0100"])
def test_a_warning_in_a_corner_log_fails(line):
    text = (CASES / "sta_slow.log").read_text() + line + "\n"
    with pytest.raises(FlowError):
        run_flow.no_warnings(text)


# ROUTE METRICS

def test_violations_of_the_detailed_route():
    text = (CASES / "5_2_route.json").read_text()
    assert run_flow.route_violations(text) == 0


def test_drc_errors_and_antenna_nets_add_up():
    text = '{"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2}'
    assert run_flow.route_violations(text) == 5


DRC = '"detailedroute__route__drc_errors"'
ANTENNA = '"detailedroute__antenna__violating__nets"'


@pytest.mark.parametrize("text", ["", "{", "[]", f"{{{DRC}: 0}}", f"{{{ANTENNA}: 0}}",
                                  f"{{{DRC}: -1, {ANTENNA}: 0}}", f"{{{DRC}: 1.5, {ANTENNA}: 0}}",
                                  f'{{{DRC}: "0", {ANTENNA}: 0}}', f"{{{DRC}: 0, {ANTENNA}: null}}"])
def test_a_missing_or_garbled_route_metric_fails(text):
    with pytest.raises(FlowError):
        run_flow.route_violations(text)


# CELL COUNT

def test_cells_leave_out_fill():
    text = (CASES / "6_report.log").read_text()
    assert run_flow.cell_count(text) == 5115


@pytest.mark.parametrize("totals, expected", [((5000, 5200), 5200), ((5200, 5000), 5000)])
def test_the_last_cell_report_counts(totals, expected):
    text = "".join(f"Cell type report:   Count   Area\n  Inverter   10   55.0\n  Total   {total}   99.0\n\n"
                   for total in totals)
    assert run_flow.cell_count(text) == expected


@pytest.mark.parametrize("text", ["", "Cell type report:   Count   Area\n  Inverter   10   55.0\n",
                                  "Cell type report:   Count   Area\n  Total   many   99.0\n"])
def test_a_missing_or_garbled_cell_report_fails(text):
    with pytest.raises(FlowError):
        run_flow.cell_count(text)


# STEPS

def test_a_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        run_flow.read(tmp_path / "6_report.log")


def test_a_failing_step_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(run_flow, "BUILD", tmp_path)
    with pytest.raises(FlowError, match="exited with 3"):
        run_flow.run(["sh", "-c", "echo placed; exit 3"], tmp_path / "step.log", 1, {"PATH": "/usr/bin:/bin"})


def test_a_step_that_hangs_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(run_flow, "BUILD", tmp_path)
    with pytest.raises(FlowError, match="timed out"):
        run_flow.run(["sleep", "5"], tmp_path / "step.log", 0.01, {"PATH": "/usr/bin:/bin"})


def test_no_flow_installed_fails_before_anything_is_removed(tmp_path, monkeypatch, capsys):
    build = tmp_path / "build"
    build.mkdir()
    monkeypatch.setattr(run_flow, "BUILD", build)
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    assert run_flow.main() == 1
    assert build.is_dir()
    assert "flow failed" in capsys.readouterr().err
