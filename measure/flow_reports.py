"""Figures of the OpenROAD flow, read from its own metrics, reports and logs."""

import json
import re


class FlowReportError(ValueError):
    pass


def metrics(text):
    """Slack, cell count and area from the final metrics (6_report.json), over every corner loaded."""
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"unreadable metrics: {error}") from error
    keys = {
        "setup_slack_ns": "finish__timing__setup__ws",
        "hold_slack_ns": "finish__timing__hold__ws",
        "cells": "finish__design__instance__count__stdcell",
        "area_um2": "finish__design__instance__area__stdcell",
    }
    figures = {}
    for name, key in keys.items():
        value = data.get(key) if isinstance(data, dict) else None
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise FlowReportError(f"no number for {key}")
        figures[name] = float(value)
    return figures


def worst_setup_slack(report):
    """The worst setup slack that the final report prints (6_finish.rpt)."""
    found = re.findall(r"(?m)^worst slack max (-?\d+(?:\.\d+)?)$", report)
    if len(found) != 1:
        raise FlowReportError(f"{len(found)} worst-slack lines in the final report")
    return float(found[0])


def route_violations(log):
    """Violations left by the last iteration of the detailed router (5_2_route.log)."""
    found = re.findall(r"(?m)^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", log)
    if not found:
        raise FlowReportError("the route log has no violation count")
    if not re.search(r"(?m)^\[INFO DRT-0198\] Complete detail routing\.$", log):
        raise FlowReportError("the route log does not reach the end of detailed routing")
    return int(found[-1])


def drc_report_violations(report):
    """Violations listed in the detailed router's DRC report (5_route_drc.rpt)."""
    return len(re.findall(r"(?m)^\s*violation type:", report))


def antenna_violations(log):
    """Nets and pins that the last check_antennas of the route log reports."""
    nets = re.findall(r"(?m)^\[INFO ANT-0002\] Found (\d+) net violations\.$", log)
    pins = re.findall(r"(?m)^\[INFO ANT-0001\] Found (\d+) pin violations\.$", log)
    if not nets or not pins:
        raise FlowReportError("the route log has no antenna check")
    return int(nets[-1]), int(pins[-1])


def corners_loaded(log):
    """Corner names for which the flow read Liberty."""
    return set(re.findall(r"(?m)^read_liberty -corner (\S+) ", log))


def derates(sdc):
    """(early, late) cell and net derates of a written SDC."""
    early = re.findall(r"(?m)^set_timing_derate -early (\d+(?:\.\d+)?)\s*$", sdc)
    late = re.findall(r"(?m)^set_timing_derate -late (\d+(?:\.\d+)?)\s*$", sdc)
    if len(early) != 1 or len(late) != 1:
        raise FlowReportError("the SDC has no single early and late derate")
    return float(early[0]), float(late[0])


def violations(log):
    """Routing violations and antenna violations of the route log. A net that breaks the antenna
    rule is reported once as a net and once for each pin, so the larger count stands for both."""
    nets, pins = antenna_violations(log)
    return route_violations(log) + max(nets, pins)
