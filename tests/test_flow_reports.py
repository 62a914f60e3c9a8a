import json
import pathlib

import pytest

from measure import flow_reports

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# METRICS

def test_metrics_of_the_routed_sequencer():
    figures = flow_reports.metrics(case("report.json"))
    assert figures["setup_slack_ns"] == pytest.approx(98.8837, abs=1e-4)
    assert figures["hold_slack_ns"] == pytest.approx(0.0936339, abs=1e-6)
    assert figures["cells"] == 72
    assert figures["area_um2"] == pytest.approx(1391.6, abs=0.1)


def test_negative_hold_slack_is_kept_negative():
    data = json.loads(case("report.json"))
    data["finish__timing__hold__ws"] = -0.0936339
    assert flow_reports.metrics(json.dumps(data))["hold_slack_ns"] < 0


@pytest.mark.parametrize("key", ["finish__timing__setup__ws", "finish__timing__hold__ws",
                                 "finish__design__instance__count__stdcell"])
def test_missing_metric_fails(key):
    data = json.loads(case("report.json"))
    del data[key]
    with pytest.raises(flow_reports.FlowReportError):
        flow_reports.metrics(json.dumps(data))


@pytest.mark.parametrize("text", ["", "{", "[]", '{"finish__timing__setup__ws": "98.9"}'])
def test_garbled_metrics_fail(text):
    with pytest.raises(flow_reports.FlowReportError):
        flow_reports.metrics(text)


def test_worst_setup_slack_of_the_report():
    assert flow_reports.worst_setup_slack(case("finish.rpt")) == pytest.approx(98.88)


def test_report_without_worst_slack_fails():
    text = case("finish.rpt").replace("worst slack max", "worst slack")
    with pytest.raises(flow_reports.FlowReportError):
        flow_reports.worst_setup_slack(text)


# ROUTING AND ANTENNAS

def test_last_router_iteration_counts():
    assert flow_reports.route_violations(case("route.log")) == 0


@pytest.mark.parametrize("first, last", [(9, 2), (2, 9)])
def test_router_count_is_the_last_in_either_order(first, last):
    log = (f"[INFO DRT-0199]   Number of violations = {first}.\n"
           f"[INFO DRT-0199]   Number of violations = {last}.\n"
           "[INFO DRT-0198] Complete detail routing.\n")
    assert flow_reports.route_violations(log) == last


def test_route_log_cut_before_the_end_fails():
    text = case("route.log").replace("[INFO DRT-0198] Complete detail routing.", "")
    with pytest.raises(flow_reports.FlowReportError):
        flow_reports.route_violations(text)


def test_route_log_without_count_fails():
    with pytest.raises(flow_reports.FlowReportError):
        flow_reports.route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_drc_report_entries_are_counted():
    report = ("  violation type: Short\n    srcs: net1 net2\n    bbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"
              "  violation type: Metal2.a\n    srcs: net3\n    bbox = ( 5, 6 ) - ( 7, 8 ) on Layer Metal2\n")
    assert flow_reports.drc_report_violations(report) == 2
    assert flow_reports.drc_report_violations("") == 0


def test_antenna_check_of_the_route_log():
    assert flow_reports.antenna_violations(case("route.log")) == (0, 0)


@pytest.mark.parametrize("nets, pins", [(3, 1), (1, 3)])
def test_antenna_counts_keep_nets_and_pins_apart(nets, pins):
    log = (f"[INFO ANT-0002] Found {nets} net violations.\n"
           f"[INFO ANT-0001] Found {pins} pin violations.\n")
    assert flow_reports.antenna_violations(log) == (nets, pins)


@pytest.mark.parametrize("nets, pins", [(3, 1), (1, 3)])
def test_violations_add_routing_to_the_larger_antenna_count(nets, pins):
    log = ("[INFO DRT-0199]   Number of violations = 2.\n"
           "[INFO DRT-0198] Complete detail routing.\n"
           f"[INFO ANT-0002] Found {nets} net violations.\n"
           f"[INFO ANT-0001] Found {pins} pin violations.\n")
    assert flow_reports.violations(log) == 5


def test_violations_of_the_routed_sequencer():
    assert flow_reports.violations(case("route.log")) == 0


def test_route_log_without_antenna_check_fails():
    text = "\n".join(line for line in case("route.log").splitlines() if "ANT-0001" not in line)
    with pytest.raises(flow_reports.FlowReportError):
        flow_reports.antenna_violations(text)


# CORNERS AND DERATE

def test_corners_loaded():
    assert flow_reports.corners_loaded(case("route.log")) == {"slow", "fast"}


def test_derates():
    sdc = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
    assert flow_reports.derates(sdc) == (0.95, 1.05)


def test_sdc_without_late_derate_fails():
    with pytest.raises(flow_reports.FlowReportError):
        flow_reports.derates("set_timing_derate -early 0.9500\n")
