# Sequencer flow figure tests

import pathlib
import shutil
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import flow_figures  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / f"sequencer_flow_{name}").read_text()


def flow_folder(tmp_path, drc="route_drc_clean.rpt", log="route_clean.log", setup="setup_two_groups.rpt"):
    shutil.copy(CASES / f"sequencer_flow_{drc}", tmp_path / "5_route_drc.rpt")
    shutil.copy(CASES / f"sequencer_flow_{log}", tmp_path / "5_2_route.log")
    timing = tmp_path / "timing"
    timing.mkdir()

    # Give the corners different figures, so that a swap shows
    shutil.copy(CASES / f"sequencer_flow_{setup}", timing / "setup_slow.rpt")
    fast_setup = case("setup_two_groups_reversed.rpt").replace("48.6795   slack", "49.4709   slack")
    (timing / "setup_fast.rpt").write_text(fast_setup)
    shutil.copy(CASES / "sequencer_flow_hold_met.rpt", timing / "hold_slow.rpt")
    shutil.copy(CASES / "sequencer_flow_hold_violated.rpt", timing / "hold_fast.rpt")
    return ["--drc", str(tmp_path / "5_route_drc.rpt"), "--route-log", str(tmp_path / "5_2_route.log"),
            "--timing", str(timing)]


# worst slack

def test_worst_setup_in_both_orders():
    assert flow_figures.worst_slack(case("setup_two_groups.rpt")) == pytest.approx(48.6795, abs=1e-6)
    assert flow_figures.worst_slack(case("setup_two_groups_reversed.rpt")) == pytest.approx(48.6795, abs=1e-6)


def test_violated_hold_keeps_its_sign():
    assert flow_figures.worst_slack(case("hold_violated.rpt")) == pytest.approx(-0.0601, abs=1e-6)


def test_garbled_slack_fails():
    with pytest.raises(flow_figures.FlowReportError, match="not understood"):
        flow_figures.worst_slack(case("setup_garbled.rpt"))


def test_report_without_paths_fails():
    with pytest.raises(flow_figures.FlowReportError, match="no timed path"):
        flow_figures.worst_slack(case("no_paths.rpt"))


def test_verdict_against_sign_fails():
    text = case("setup_two_groups.rpt").replace("48.6795   slack (MET)", "-48.6795   slack (MET)")
    with pytest.raises(flow_figures.FlowReportError, match="contradicts"):
        flow_figures.worst_slack(text)


# route violations

def test_clean_route():
    assert flow_figures.route_violations(case("route_drc_clean.rpt"), case("route_clean.log")) == 0


def test_three_violations():
    assert flow_figures.route_violations(case("route_drc_three.rpt"), case("route_three.log")) == 3


def test_garbled_violation_fails():
    with pytest.raises(flow_figures.FlowReportError, match="not understood"):
        flow_figures.route_violations(case("route_drc_garbled.rpt"), case("route_three.log"))


def test_empty_report_against_a_later_count_fails():
    with pytest.raises(flow_figures.FlowReportError, match="last count is 3"):
        flow_figures.route_violations(case("route_drc_clean.rpt"), case("route_three.log"))


def test_log_without_count_fails():
    with pytest.raises(flow_figures.FlowReportError, match="no violation count"):
        flow_figures.route_violations(case("route_drc_clean.rpt"), "[INFO DRT-0198] Complete detail routing.\n")


# whole command

def test_known_figures(tmp_path, capsys):
    assert flow_figures.main(flow_folder(tmp_path)) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 0",
        "setup_slack_slow_ns = 48.6795",
        "hold_slack_slow_ns = 0.1399",
        "setup_slack_fast_ns = 49.4709",
        "hold_slack_fast_ns = -0.0601",
    ]


def test_missing_timing_report_fails(tmp_path, capsys):
    arguments = flow_folder(tmp_path)
    (tmp_path / "timing" / "hold_fast.rpt").unlink()
    assert flow_figures.main(arguments) == 1
    captured = capsys.readouterr()
    assert "hold_fast.rpt: report missing" in captured.err
    assert " = " not in captured.out


def test_missing_route_report_fails(tmp_path, capsys):
    arguments = flow_folder(tmp_path)
    (tmp_path / "5_route_drc.rpt").unlink()
    assert flow_figures.main(arguments) == 1
    assert "5_route_drc.rpt: report missing" in capsys.readouterr().err


def test_garbled_timing_report_fails(tmp_path, capsys):
    assert flow_figures.main(flow_folder(tmp_path, setup="setup_garbled.rpt")) == 1
    assert "not understood" in capsys.readouterr().err
