"""Known answers of the flow bench's report readers."""

import importlib.util
import json
from pathlib import Path

import pytest

from ridal import flow

ROOT = Path(__file__).resolve().parents[1]

REPORT = """\
ridal_flow: slow setup_slack_ns = -0.823601
ridal_flow: slow hold_slack_ns = 0.047267
ridal_flow: fast setup_slack_ns = 0.088195
ridal_flow: fast hold_slack_ns = 0.017975
ridal_flow: typical power_mw = 4.243212286382914
ridal_flow: design cells = 10687
ridal_flow: design die_width_um = 59.545
ridal_flow: design die_height_um = 59.545
"""

DRC_TWO = """\
  violation type: Short
    srcs: net1 net2
    bbox = ( 1.2, 3.4 ) - ( 1.3, 3.5 ) on Layer M2
  violation type: Metal Spacing
    srcs: net3 PIN/A
    bbox = ( 5.6, 7.8 ) - ( 5.7, 7.9 ) on Layer M1
"""


def metrics(count):
    return json.dumps({"detailedroute__route__drc_errors__iter:0": 1857, flow.DRC_METRIC: count})


def swapped(text, first, second):
    return text.replace(first, "@").replace(second, first).replace("@", second)


# known answers

def test_known_report_gives_known_figures():
    figures = flow.timing_and_power(REPORT)
    assert figures["setup_slack_ns"] == pytest.approx(-0.823601)
    assert figures["hold_slack_ns"] == pytest.approx(0.017975)
    assert figures["logic_power_mw"] == pytest.approx(4.243212)
    assert figures["fast_setup_slack_ns"] == pytest.approx(0.088195)
    assert figures["slow_hold_slack_ns"] == pytest.approx(0.047267)


def test_worst_slack_is_taken_whichever_corner_holds_it():
    for check, worst in (("setup", -0.823601), ("hold", 0.017975)):
        text = swapped(REPORT, f"slow {check}_slack_ns", f"fast {check}_slack_ns")
        figures = flow.timing_and_power(text)
        assert figures[f"{check}_slack_ns"] == pytest.approx(worst)


def test_design_lines_are_read():
    values = flow.report_values(REPORT)
    assert values[("design", "cells")] == 10687
    assert values[("design", "die_width_um")] == pytest.approx(59.545)


def test_route_violations_counted_from_both_sources():
    assert flow.route_violations("", metrics(0)) == 0
    assert flow.route_violations(DRC_TWO, metrics(2)) == 2


# missing and garbled reports

@pytest.mark.parametrize("line", [
    "ridal_flow: slow setup_slack_ns = -0.823601\n",
    "ridal_flow: fast hold_slack_ns = 0.017975\n",
    "ridal_flow: typical power_mw = 4.243212286382914\n",
])
def test_missing_figure_fails(line):
    with pytest.raises(flow.FlowError):
        flow.timing_and_power(REPORT.replace(line, ""))


def test_empty_report_fails():
    with pytest.raises(flow.FlowError):
        flow.timing_and_power("")


@pytest.mark.parametrize("value", ["nan", "inf", "-0.82.3", "NA"])
def test_garbled_value_fails(value):
    with pytest.raises(flow.FlowError):
        flow.timing_and_power(REPORT.replace("-0.823601", value))


def test_repeated_figure_fails():
    with pytest.raises(flow.FlowError):
        flow.timing_and_power(REPORT + "ridal_flow: fast setup_slack_ns = 0.5\n")


def test_zero_power_fails():
    with pytest.raises(flow.FlowError):
        flow.timing_and_power(REPORT.replace("4.243212286382914", "0.0"))


def test_route_counts_that_disagree_fail():
    with pytest.raises(flow.FlowError):
        flow.route_violations(DRC_TWO, metrics(0))
    with pytest.raises(flow.FlowError):
        flow.route_violations("", metrics(2))


@pytest.mark.parametrize("text", ["", "{", "[]", json.dumps({"other": 0}), json.dumps({flow.DRC_METRIC: "0"}),
                                  json.dumps({flow.DRC_METRIC: -1}), json.dumps({flow.DRC_METRIC: True})])
def test_garbled_route_metrics_fail(text):
    with pytest.raises(flow.FlowError):
        flow.route_violations("", text)


def test_drc_text_without_entries_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations("routing ran out of memory\n", metrics(0))


def test_bench_stops_on_a_missing_report(tmp_path):
    spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    with pytest.raises(SystemExit):
        bench.read(tmp_path / "5_route_drc.rpt")
