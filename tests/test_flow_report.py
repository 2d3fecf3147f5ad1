"""Flow figures from routing and timing reports of the controller's flow"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import flow_report  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"
CORNERS = ["slow", "fast"]


def text(name):
    return (CASES / name).read_text()


# Routing violations
def test_route_violations_counts_each_entry():
    assert flow_report.route_violations(text("drc_iteration1.rpt")) == 90
    assert flow_report.route_violations(text("drc_clean.rpt")) == 0


def test_route_violations_rejects_garbled():
    with pytest.raises(flow_report.ReportError, match="unexpected line|bbox"):
        flow_report.route_violations(text("drc_garbled.rpt"))
    with pytest.raises(flow_report.ReportError, match="before any violation"):
        flow_report.route_violations("\tsrcs: net:net9\n")
    with pytest.raises(flow_report.ReportError, match="no bbox"):
        flow_report.route_violations("violation type: Short\n\tsrcs: net:net9\n")


# Worst slack over corners and path groups
def test_worst_slacks_known_answer():
    worst, by_corner = flow_report.worst_slacks(text("timing_routed.rpt"), CORNERS)
    assert worst == {"setup": 6.0241, "hold": 0.1119}
    assert by_corner == {("slow", "setup"): 6.0241, ("fast", "setup"): 6.9670,
                         ("slow", "hold"): 0.3221, ("fast", "hold"): 0.1119}


def test_worst_slacks_in_either_order():
    forward, _ = flow_report.worst_slacks(text("timing_routed.rpt"), CORNERS)
    backward, _ = flow_report.worst_slacks(text("timing_reversed.rpt"), CORNERS)
    assert forward == backward
    swapped, _ = flow_report.worst_slacks(text("timing_routed.rpt"), list(reversed(CORNERS)))
    assert swapped == forward


def test_worst_slacks_keeps_sign_of_violation():
    worst, by_corner = flow_report.worst_slacks(text("timing_violated.rpt"), CORNERS)
    assert worst == {"setup": 6.0241, "hold": -0.0420}
    assert by_corner[("slow", "hold")] == 0.3221


@pytest.mark.parametrize("name, message", [
    ("timing_one_corner.rpt", "no path for fast setup, fast hold"),
    ("timing_garbled.rpt", "is not a number"),
    ("timing_truncated.rpt", "no slack line"),
    ("timing_mislabelled.rpt", "marked MET"),
])
def test_worst_slacks_rejects_bad_reports(name, message):
    with pytest.raises(flow_report.ReportError, match=message):
        flow_report.worst_slacks(text(name), CORNERS)


def test_worst_slacks_rejects_empty_and_unknown_corner():
    with pytest.raises(flow_report.ReportError, match="no path"):
        flow_report.worst_slacks("", CORNERS)
    with pytest.raises(flow_report.ReportError, match="not one of"):
        flow_report.worst_slacks(text("timing_routed.rpt"), ["slow"])


# Register-to-register setup, beside the bound on the asynchronous inputs
def test_register_setup_known_answer_in_either_order():
    for name in ("register_routed.rpt", "register_reversed.rpt"):
        worst, by_corner = flow_report.worst_slacks(text(name), CORNERS, checks=("setup",), registers_only=True)
        assert worst == {"setup": 51.0709}
        assert by_corner == {("slow", "setup"): 51.0709, ("fast", "setup"): 59.0244}


@pytest.mark.parametrize("name, message", [
    ("register_port_path.rpt", "startpoint is not a register's"),
    ("register_with_hold.rpt", "hold path in a report of setup"),
    ("timing_truncated.rpt", "no slack line|not a register's"),
])
def test_register_setup_rejects_other_paths(name, message):
    with pytest.raises(flow_report.ReportError, match=message):
        flow_report.worst_slacks(text(name), CORNERS, checks=("setup",), registers_only=True)


def test_register_setup_needs_every_corner():
    with pytest.raises(flow_report.ReportError, match="no path for fast setup"):
        flow_report.worst_slacks(text("register_routed.rpt").split("\n\n\nStartpoint:")[0], CORNERS,
                                 checks=("setup",), registers_only=True)


# Constraint check
def test_check_setup():
    flow_report.check_setup(text("setup_clean.rpt"))
    with pytest.raises(flow_report.ReportError, match="15 input ports missing"):
        flow_report.check_setup(text("setup_missing_delays.rpt"))


# Command line
def arguments(drc="drc_clean.rpt", timing="timing_routed.rpt", register="register_routed.rpt",
              setup="setup_clean.rpt"):
    return ["--drc", str(CASES / drc), "--timing", str(CASES / timing), "--register-timing", str(CASES / register),
            "--setup-check", str(CASES / setup), "--corners", *CORNERS]


def test_main_prints_four_figures(capsys):
    assert flow_report.main(arguments()) == 0
    figures = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert figures == ["route_violations = 0", "setup_slack_ns = 6.0241", "hold_slack_ns = 0.1119",
                       "register_setup_slack_ns = 51.0709"]


@pytest.mark.parametrize("case", [
    {"drc": "missing.rpt"},
    {"timing": "missing.rpt"},
    {"register": "missing.rpt"},
    {"register": "register_port_path.rpt"},
    {"register": "timing_routed.rpt"},
    {"setup": "missing.rpt"},
    {"drc": "drc_garbled.rpt"},
    {"timing": "timing_truncated.rpt"},
    {"setup": "setup_missing_delays.rpt"},
])
def test_main_fails_without_figures(capsys, case):
    assert flow_report.main(arguments(**case)) == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "flow report:" in captured.err
