# ----------------------------------------------------------------------------
# test_flow.py  report parsing of the OpenROAD flow script
# ----------------------------------------------------------------------------
import pathlib
import sys

import pytest

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "flow"))

import flow_report  # noqa: E402

CASES = HERE / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def arguments(**changed):
    files = {"drc": "route_drc_clean.rpt", "metrics": "route_metrics_clean.json",
             "slow": "timing_slow.log", "fast": "timing_fast.log"}
    files.update(changed)
    return [item for key, name in files.items() for item in (f"--{key}", str(CASES / name))]


# ----------------------------------------------------------------------------
# known answers
# ----------------------------------------------------------------------------

def test_violations_known_answer():
    assert flow_report.parse_violations(text("route_drc.rpt"), text("route_metrics.json")) == 2
    assert flow_report.parse_violations("", text("route_metrics_clean.json")) == 0


def test_timing_known_answer():
    assert flow_report.parse_timing(text("timing_slow.log"), "slow") == {
        "setup": 1.3431, "hold": 0.5999}
    assert flow_report.parse_timing(text("timing_fast.log"), "fast") == {
        "setup": 3.4387, "hold": 0.1574}


def test_design_known_answer():
    assert flow_report.parse_design(text("timing_slow.log")) == (194, 5990.7)


def test_figures_known_answer(capsys):
    assert flow_report.main(arguments(drc="route_drc.rpt", metrics="route_metrics.json")) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 2",
        "slack_slow_ns = 0.600",
        "slack_fast_ns = 0.157",
        "setup_slow_ns = 1.343",
        "hold_slow_ns = 0.600",
        "setup_fast_ns = 3.439",
        "hold_fast_ns = 0.157",
        "cells = 194",
        "core_area_um2 = 5990.7",
    ]


def test_negative_slack_keeps_its_sign():
    log = text("timing_fast.log").replace("worst slack min 0.1574", "worst slack min -0.0421")
    assert flow_report.parse_timing(log, "fast") == {"setup": 3.4387, "hold": -0.0421}


# ----------------------------------------------------------------------------
# broken reports
# ----------------------------------------------------------------------------

def test_garbled_timing_fails():
    with pytest.raises(flow_report.ReportError, match="0 lines of worst max slack"):
        flow_report.parse_timing(text("timing_garbled.log"), "slow")


def test_unconstrained_slack_fails():
    log = text("timing_slow.log").replace("worst slack max 1.3431", "worst slack max 1e+30")
    with pytest.raises(flow_report.ReportError, match="nothing constrained"):
        flow_report.parse_timing(log, "slow")


def test_wrong_corner_fails():
    with pytest.raises(flow_report.ReportError, match="timed with sky130_fd_sc_hd__ff"):
        flow_report.parse_timing(text("timing_fast.log"), "slow")


def test_drc_count_mismatch_fails():
    with pytest.raises(flow_report.ReportError, match="lists 0 violations, route metrics say 2"):
        flow_report.parse_violations("", text("route_metrics.json"))


@pytest.mark.parametrize("metrics, message", [
    ("{\"detailedroute__route__net\": 206", "garbled route metrics"),
    ("{\"detailedroute__route__net\": 206}", "no detailedroute__route__drc_errors"),
])
def test_garbled_metrics_fail(metrics, message):
    with pytest.raises(flow_report.ReportError, match=message):
        flow_report.parse_violations("", metrics)


def test_missing_cell_report_fails():
    log = text("timing_slow.log").replace("Cell type report:", "Cell report:")
    with pytest.raises(flow_report.ReportError, match="no cell type report"):
        flow_report.parse_design(log)


@pytest.mark.parametrize("changed, message", [
    ({"fast": "timing_missing.log"}, "missing fast corner log"),
    ({"drc": "route_missing.rpt"}, "missing DRC report"),
    ({"slow": "timing_garbled.log"}, "worst max slack"),
])
def test_broken_run_prints_no_figure(capsys, changed, message):
    assert flow_report.main(arguments(**changed)) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert message in output.err
