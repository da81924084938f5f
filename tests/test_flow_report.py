"""Tests of the report reader of flow/run_flow.py on report extracts.

tests/cases/flow/known holds the reports of one flow run (the power section of
6_finish.rpt, the fields read from the metadata); the other files are small
variants: violations, unequal corners in both orders, garbled lines.
"""

import os
import shutil
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "flow")
KNOWN = os.path.join(CASES, "known")
sys.path.insert(0, os.path.join(HERE, "..", "flow"))
import run_flow  # noqa: E402
from run_flow import ReportError  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


@pytest.fixture
def run_dir(tmp_path):
    """A copy of the known run, to break one report at a time."""
    folder = tmp_path / "run"
    shutil.copytree(KNOWN, folder)
    return folder


def as_dict(folder):
    return dict(run_flow.figures(str(folder), str(folder)))


def test_known_run_read_right():
    fig = as_dict(KNOWN)
    assert fig["violations"] == 0
    assert fig["setup_slack_ns"] == pytest.approx(28.7874, abs=1e-3)   # slow corner
    assert fig["hold_slack_ns"] == pytest.approx(0.1042, abs=1e-3)     # fast corner
    assert fig["setup_slack_slow_ns"] == pytest.approx(28.7874, abs=1e-3)
    assert fig["setup_slack_fast_ns"] == pytest.approx(29.3996, abs=1e-3)
    assert fig["hold_slack_slow_ns"] == pytest.approx(0.3206, abs=1e-3)
    assert fig["hold_slack_fast_ns"] == pytest.approx(0.1042, abs=1e-3)
    # fast corner's Total: 9.18e-05 W
    assert fig["power_mw"] == pytest.approx(0.0918, rel=1e-3)
    assert fig["power_slow_mw"] == pytest.approx(0.0601, rel=1e-3)


def test_violations_add_up(run_dir):
    shutil.copy(case("drc_two.rpt"), run_dir / "5_route_drc.rpt")
    shutil.copy(case("route_two.json"), run_dir / "5_2_route.json")
    shutil.copy(case("antenna_one.log"), run_dir / "drt_antennas.log")
    shutil.copy(case("corners_fast_worse.rpt"), run_dir / "6_flow_figures.rpt")
    shutil.copy(case("report_worst.json"), run_dir / "6_report.json")
    fig = as_dict(run_dir)
    assert (fig["drc_violations"], fig["antenna_violations"], fig["unrouted_nets"]) == (2, 1, 3)
    assert fig["violations"] == 6


def test_worst_slack_slow_worse():
    corners, _ = run_flow.flow_figures(case("corners_slow_worse.rpt"))
    setup, hold = run_flow.worst_slack(corners, case("report_worst.json"))
    assert (setup, hold) == (pytest.approx(12.5, abs=1e-6), pytest.approx(0.05, abs=1e-6))


def test_worst_slack_fast_worse():
    corners, unrouted = run_flow.flow_figures(case("corners_fast_worse.rpt"))
    setup, hold = run_flow.worst_slack(corners, case("report_worst.json"))
    assert (setup, hold) == (pytest.approx(12.5, abs=1e-6), pytest.approx(0.05, abs=1e-6))
    assert unrouted == 3


def test_worst_slack_disagreeing_with_metadata_fails():
    corners, _ = run_flow.flow_figures(case("corners_slow_worse.rpt"))
    with pytest.raises(ReportError, match="says"):
        run_flow.worst_slack(corners, os.path.join(KNOWN, "6_report.json"))


@pytest.mark.parametrize("name", ["6_flow_figures.rpt", "6_finish.rpt", "6_report.json",
                                  "5_2_route.json", "5_route_drc.rpt", "drt_antennas.log"])
def test_missing_report_fails(run_dir, name):
    os.remove(run_dir / name)
    with pytest.raises(ReportError, match="missing report"):
        as_dict(run_dir)


def test_garbled_slack_line_fails(run_dir):
    shutil.copy(case("figures_garbled.rpt"), run_dir / "6_flow_figures.rpt")
    with pytest.raises(ReportError, match="unparsed line"):
        as_dict(run_dir)


def test_garbled_power_line_fails(run_dir):
    shutil.copy(case("finish_garbled.rpt"), run_dir / "6_finish.rpt")
    with pytest.raises(ReportError, match="unparsed power line"):
        as_dict(run_dir)


def test_missing_field_fails(run_dir):
    (run_dir / "6_report.json").write_text('{"finish__timing__setup__ws": 28.7874}\n')
    with pytest.raises(ReportError, match="no field finish__timing__hold__ws"):
        as_dict(run_dir)


def test_drc_report_against_metric_fails(run_dir):
    shutil.copy(case("drc_two.rpt"), run_dir / "5_route_drc.rpt")
    with pytest.raises(ReportError, match="lists 2 violations"):
        as_dict(run_dir)


def test_unconstrained_corner_fails(run_dir):
    (run_dir / "6_flow_figures.rpt").write_text(
        "corner slow setup_ws 28.7874 hold_ws 0.3206\n"
        "corner fast setup_ws 1e+30 hold_ws 0.1042\nsignal_nets 481 unrouted 0\n")
    with pytest.raises(ReportError, match="no constrained setup path"):
        as_dict(run_dir)


def test_main_exits_nonzero_on_missing_report(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(run_flow, "WORK", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["run_flow.py", "--report"])
    assert run_flow.main() == 1
    out = capsys.readouterr()
    assert "missing report" in out.err and " = " not in out.out
