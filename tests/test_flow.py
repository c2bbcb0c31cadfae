# ---------------------------------------------------------------------------
# test_flow.py    Routing and timing figures of the flow
# ---------------------------------------------------------------------------

import pytest

from cutwake import flow

from conftest import CASES


def case(name):
    """A case file without its banner."""
    lines = (CASES / name).read_text().splitlines(keepends=True)
    return "".join(line for line in lines if not line.startswith("#"))


def timing():
    return {"slow": case("flow_sta_slow.log"), "fast": case("flow_sta_fast.log")}


# Known answers

def test_drc_report_entries():
    assert flow.drc_entries(case("flow_drc.rpt")) == 3


def test_empty_drc_report_is_clean():
    assert flow.drc_entries("") == 0


def test_route_log_takes_last_counts():
    assert flow.route_log(case("flow_route.log")) == (3, 1)


def test_figures_worst_of_corners():
    result, corners = flow.figures(case("flow_drc.rpt"), case("flow_route.log"), timing())
    assert result["route_violations"] == 4
    assert result["setup_slack_ns"] == pytest.approx(12.3114)
    assert result["hold_slack_ns"] == pytest.approx(0.1579)
    assert corners["slow"]["hold_slack_ns"] == pytest.approx(0.63)


def test_main_prints_three_figures(tmp_path, capsys):
    paths = {}
    for name in ("flow_drc.rpt", "flow_route.log", "flow_sta_slow.log", "flow_sta_fast.log"):
        paths[name] = tmp_path / name
        paths[name].write_text(case(name))
    status = flow.main(["--drc-report", str(paths["flow_drc.rpt"]),
                        "--route-log", str(paths["flow_route.log"]),
                        "--sta", f"slow={paths['flow_sta_slow.log']}",
                        "--sta", f"fast={paths['flow_sta_fast.log']}"])
    assert status == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 4", "setup_slack_ns = 12.311", "hold_slack_ns = 0.158"]


# Missing or garbled input

def test_stray_line_in_drc_report_fails():
    with pytest.raises(flow.FlowError, match="not part of a violation"):
        flow.drc_entries("Total violations: 0\n")


def test_route_log_without_count_fails():
    text = case("flow_route.log").replace("DRT-0199", "DRT-0198")
    with pytest.raises(flow.FlowError, match="DRT-0199"):
        flow.route_log(text)


def test_route_log_without_antenna_check_fails():
    text = case("flow_route.log").replace("ANT-0002", "ANT-0001")
    with pytest.raises(flow.FlowError, match="ANT-0002"):
        flow.route_log(text)


def test_report_and_log_disagree_fails():
    with pytest.raises(flow.FlowError, match="lists 0 violations"):
        flow.figures("", case("flow_route.log"), timing())


@pytest.mark.parametrize("text, message", [
    ("setup_slack_ns = 1.0\n", "no hold_slack_ns"),
    ("", "no setup_slack_ns or hold_slack_ns"),
    ("setup_slack_ns = 1.0\nhold_slack_ns = nan\n", "constrained path"),
    ("setup_slack_ns = 1000000000000000019884624838656.0000\nhold_slack_ns = 0.1\n", "constrained path"),
    ("setup_slack_ns = 1.0\nhold_slack_ns = 0.1ns\n", "not a number"),
    ("setup_slack_ns = 1.0\nsetup_slack_ns = 2.0\nhold_slack_ns = 0.1\n", "twice"),
])
def test_garbled_timing_log_fails(text, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.slacks(text)


def test_missing_file_fails(tmp_path, capsys):
    status = flow.main(["--drc-report", str(tmp_path / "none.rpt"),
                        "--route-log", str(tmp_path / "none.log"),
                        "--sta", f"slow={tmp_path / 'none.sta'}"])
    assert status == 1
    assert capsys.readouterr().out == ""
