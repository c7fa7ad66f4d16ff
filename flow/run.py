#!/usr/bin/env python3
import argparse
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import reports

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow" / "pll_ctrl"
THREADS = 2


def run_directories(work):
    leaf = Path("ihp-sg13g2") / "pll_ctrl" / "base"
    return work / "reports" / leaf, work / "logs" / leaf


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise SystemExit("FLOW_HOME does not point at an OpenROAD flow")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise SystemExit(f"{tool} not found")

    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # abc hangs where TMPDIR is long
    environment = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(THREADS))
    command = ["make", "-C", flow_home,
               f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
               f"NUM_CORES={THREADS}", "finish"]

    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic() - start
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"flow run: {wall:.0f} s wall, {cpu:.0f} s CPU, log in {work / 'flow.log'}")
    if result.returncode != 0:
        raise SystemExit(f"the flow stopped with exit code {result.returncode}, see {work / 'flow.log'}")


def figures(work):
    report_dir, log_dir = run_directories(work)
    slack_text = reports.read(report_dir / "6_corner_slack.rpt")
    setup, setup_corner = reports.worst_slack(slack_text, "setup")
    hold, hold_corner = reports.worst_slack(slack_text, "hold")
    route_log = reports.read(log_dir / "5_2_route.log")
    drc = reports.route_violations(route_log)
    antenna = reports.antenna_violations(route_log)
    drv = reports.drv_violations(reports.read(report_dir / "6_finish.rpt"))
    warnings = reports.constraint_warnings(reports.read(report_dir / "6_check_setup.rpt"))
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}")
    print(f"route_drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"route_violations = {drc + antenna}")
    print(f"drv_violations = {drv}")
    print(f"constraint_warnings = {warnings}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", type=Path, default=WORK)
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of an earlier run without running the flow")
    arguments = parser.parse_args()
    work = arguments.work.resolve()

    if not arguments.reports_only:
        run_flow(work)
    try:
        figures(work)
    except reports.ReportError as error:
        raise SystemExit(f"unreadable flow report: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
