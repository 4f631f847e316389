import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import run_flow  # noqa: E402

CASES = ROOT / "tests/cases"


def text(name):
    return (CASES / name).read_text()


def test_route_violations_from_report_and_log():
    assert run_flow.route_violations(CASES / "seqflow_drc.rpt", CASES / "seqflow_route.log") == 4


def test_clean_route(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    log = tmp_path / "5_2_route.log"
    log.write_text(text("seqflow_route.log").replace("Number of violations = 4.", "Number of violations = 0."))
    assert run_flow.route_violations(report, log) == 0


def test_report_and_log_disagree(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    with pytest.raises(run_flow.FlowError, match="lists 0 violations and the routing log 4"):
        run_flow.route_violations(report, CASES / "seqflow_route.log")


def test_missing_report_fails(tmp_path):
    with pytest.raises(run_flow.FlowError, match="missing"):
        run_flow.route_violations(tmp_path / "5_route_drc.rpt", CASES / "seqflow_route.log")


@pytest.mark.parametrize("old, new", [
    ("violation type: Metal Spacing", "violation: Metal Spacing"),
    ("bbox = (29.5000, 50.6400)", "bbox = (29.5000 50.6400)"),
    ("\tsrcs: net:net4\n", ""),
])
def test_garbled_report_raises(old, new):
    garbled = text("seqflow_drc.rpt").replace(old, new, 1)
    assert garbled != text("seqflow_drc.rpt")
    with pytest.raises(run_flow.FlowError):
        run_flow.report_violations(garbled)


@pytest.mark.parametrize("old, new", [
    ("[INFO DRT-0198] Complete detail routing.\n", ""),
    ("Number of violations = 4.", "Number of violations = four."),
    ("[INFO DRT-0199]   Number of violations = 4.\n", "[INFO DRT-0199]   Number of viol\n"),
])
def test_garbled_route_log_raises(old, new):
    garbled = text("seqflow_route.log").replace(old, new, 1)
    assert garbled != text("seqflow_route.log")
    with pytest.raises(run_flow.FlowError):
        run_flow.log_violations(garbled)


def test_route_log_without_count_raises():
    with pytest.raises(run_flow.FlowError, match="no number of violations"):
        run_flow.log_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_slacks_from_timing_sessions():
    assert run_flow.session_slack(text("seqflow_timing_slow.log"), "max") == pytest.approx(1.9635)
    assert run_flow.session_slack(text("seqflow_timing_fast.log"), "min") == pytest.approx(0.1652)


@pytest.mark.parametrize("old, new", [
    ("worst slack max 1.9635", "worst slack max 1.96x5"),
    ("worst slack max 1.9635", "worst slack max INF"),
    ("worst slack max 1.9635", ""),
    ("worst slack max 1.9635", "worst slack max"),
    ("worst slack max 1.9635", "worst slack max 1.9635\nworst slack max 1.9000"),
    ("clock_gate sg13g2_and2_1", "clock_gate missing"),
    ("clock_gate sg13g2_and2_1", "clock_gate sg13g2_buf_1"),
    ("Warning: There is 1 unconstrained endpoint.", "Warning: There are 3 unclocked register/latch pins."),
])
def test_garbled_timing_session_raises(old, new):
    garbled = text("seqflow_timing_slow.log").replace(old, new, 1)
    assert garbled != text("seqflow_timing_slow.log")
    with pytest.raises(run_flow.FlowError):
        run_flow.session_slack(garbled, "max")


def test_hold_line_is_not_read_as_setup():
    with pytest.raises(run_flow.FlowError):
        run_flow.session_slack(text("seqflow_timing_fast.log"), "max")


def test_flow_runs_serially_under_a_parallel_make():
    calling = {"PATH": "/usr/bin", "MAKEFLAGS": "-j3 --jobserver-auth=fifo:/tmp/x", "MFLAGS": "-j3", "MAKELEVEL": "1"}
    assert run_flow.flow_environment(calling) == {"PATH": "/usr/bin"}
