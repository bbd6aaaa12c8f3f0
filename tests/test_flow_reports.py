"""Flow report readers against small reports with known answers."""
import pathlib
import shutil

import pytest

from measure.flow_reports import corner_slacks, main, route_violations, worst_slacks
from measure.table import MeasureError

CASES = pathlib.Path(__file__).resolve().parent / "cases/flow"


# slack of each corner

def test_corner_slacks_known_answer():
    slacks = corner_slacks(CASES / "slack_known.rpt")
    assert slacks == {"slow": {"setup": 977.35, "hold": 0.2312}, "fast": {"setup": 990.12, "hold": 0.0985}}


def test_worst_slacks_pick_the_lower_corner():
    slacks = worst_slacks(CASES / "slack_known.rpt")
    assert slacks["setup"] == (977.35, "slow")
    assert slacks["hold"] == (0.0985, "fast")


def test_worst_slacks_other_order():
    slacks = worst_slacks(CASES / "slack_setup_fast_hold_slow.rpt")
    assert slacks["setup"] == (3.1, "fast")
    assert slacks["hold"] == (0.04, "slow")


def test_negative_slack_is_worst(tmp_path):
    report = tmp_path / "negative.rpt"
    report.write_text("corner slow\nworst slack max -0.5000\nworst slack min 0.1000\n"
                      "corner fast\nworst slack max 2.0000\nworst slack min -0.0200\n")
    slacks = worst_slacks(report)
    assert slacks["setup"] == (-0.5, "slow")
    assert slacks["hold"] == (-0.02, "fast")


def test_missing_slack_report_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        corner_slacks(tmp_path / "6_corner_slack.rpt")


def test_garbled_slack_line_fails():
    with pytest.raises(MeasureError, match="cannot read"):
        corner_slacks(CASES / "slack_garbled.rpt")


def test_missing_corner_fails():
    with pytest.raises(MeasureError, match="no setup slack at corner fast"):
        corner_slacks(CASES / "slack_one_corner.rpt")


def test_repeated_corner_fails(tmp_path):
    report = tmp_path / "twice.rpt"
    text = (CASES / "slack_known.rpt").read_text()
    report.write_text(text + "corner fast\nworst slack max 1.0\n")
    with pytest.raises(MeasureError, match="twice"):
        corner_slacks(report)


# detailed-route violations

def test_route_violations_after_the_last_iteration():
    assert route_violations(CASES / "route_clean.log") == 0
    assert route_violations(CASES / "route_left.log") == 3


def test_unfinished_route_fails():
    with pytest.raises(MeasureError, match="did not complete"):
        route_violations(CASES / "route_unfinished.log")


def test_garbled_route_count_fails():
    with pytest.raises(MeasureError, match="no number"):
        route_violations(CASES / "route_garbled.log")


def test_missing_route_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        route_violations(tmp_path / "5_2_route.log")


def test_route_log_without_count_fails(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(MeasureError, match="no violation count"):
        route_violations(log)


# figures printed for the bench

def test_main_prints_each_figure_once(tmp_path, capsys):
    shutil.copy(CASES / "slack_known.rpt", tmp_path / "6_corner_slack.rpt")
    shutil.copy(CASES / "route_left.log", tmp_path / "5_2_route.log")
    main([str(tmp_path), str(tmp_path)])
    lines = capsys.readouterr().out.splitlines()
    figures = [line for line in lines if " = " in line]
    assert figures == ["setup_slack_ns = 977.3500", "hold_slack_ns = 0.0985", "route_violations = 3"]


def test_main_fails_without_reports(tmp_path):
    with pytest.raises(SystemExit) as stop:
        main([str(tmp_path), str(tmp_path)])
    assert stop.value.code != 0
