"""Flow bench: the sequencer through the stock OpenROAD flow at the slow and fast corners."""

import os
import pathlib
import shutil
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import flow_reports, ngspice  # noqa: E402

ROOT = ngspice.ROOT
WORK = ROOT / "build" / "flow"
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "refresh_sequencer"
CORNERS = {"slow", "fast"}
DERATES = (0.95, 1.05)


def run_flow():
    flow_home = os.environ.get("FLOW_HOME", "")
    if not (pathlib.Path(flow_home) / "Makefile").is_file():
        raise RuntimeError("FLOW_HOME does not hold the flow's Makefile")
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    log = WORK / "make.log"
    with log.open("w") as output:
        result = subprocess.run(["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}"],
                                stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"the flow stopped with exit {result.returncode}, see {log}")


def read(kind, name):
    path = WORK / kind / PLATFORM / DESIGN / "base" / name
    if not path.is_file():
        raise RuntimeError(f"missing {path}")
    return path.read_text()


def main():
    run_flow()
    figures = flow_reports.metrics(read("logs", "6_report.json"))
    if abs(flow_reports.worst_setup_slack(read("reports", "6_finish.rpt")) - figures["setup_slack_ns"]) > 0.01:
        raise flow_reports.FlowReportError("the final report and the metrics disagree on setup slack")
    if flow_reports.corners_loaded(read("logs", "6_report.log")) != CORNERS:
        raise flow_reports.FlowReportError("the final report was not timed at the slow and fast corners")
    if flow_reports.derates(read("results", "6_final.sdc")) != DERATES:
        raise flow_reports.FlowReportError("the final SDC lost the 5% derate")

    route_log = read("logs", "5_2_route.log")
    listed = flow_reports.drc_report_violations(read("reports", "5_route_drc.rpt"))
    if listed != flow_reports.route_violations(route_log):
        raise flow_reports.FlowReportError(f"the DRC report lists {listed} violations, the route log another count")
    read("reports", "drt_antennas.log")
    violations = flow_reports.violations(route_log)

    print(f"setup_slack_ns = {figures['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.3f}")
    print(f"violations = {violations}")
    print(f"cells = {figures['cells']:.0f}")
    print(f"area_um2 = {figures['area_um2']:.1f}")
    print(f"cpu_seconds = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, flow_reports.FlowReportError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
