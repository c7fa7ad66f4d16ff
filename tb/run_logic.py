#!/usr/bin/env python3
import glob
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

from cocotb_tools.runner import get_runner

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "logic")

CASES = [
    "cold_50", "cold_40", "cold_60",
    "window_restep", "window_restep_late", "no_band", "band15_slow", "count_read",
    "ref_stop_locked", "ref_back_restart", "ref_lost_clear", "lock_lost_clear", "ref_stop_standby", "ref_stop_wake", "no_ref_reset",
    "holdover_one_pulse", "holdover_100_pulses", "holdover_10us", "holdover_repeated", "relock_miss",
    "relock_band", "relock_band_fast", "relock_trim", "relock_duty_48", "relock_ref_high",
    "drift_band", "drift_past_bands",
    "wake_late", "wake_early", "release_cal_ss", "release_cal_ff", "release_manual",
    "ref_gap_band", "ref_gap_trim", "ref_gap_release",
    "standby_holdover_5us", "standby_holdover_20us", "standby_relock_20us",
    "standby_holdover_duty_5us", "standby_holdover_duty_20us",
    "lost_before_restart", "manual_trim_limit",
]


def sources():
    files = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    if not files:
        raise SystemExit("no RTL in rtl/")
    return files


def case_result(path, name):
    if not os.path.exists(path):
        return False, "no result, the simulation ended early"
    for case in ElementTree.parse(path).getroot().iter("testcase"):
        if case.get("name") != name:
            continue
        failure = case.find("failure")
        if failure is None:
            failure = case.find("error")
        if failure is not None:
            text = " ".join((failure.get("message") or failure.text or "failed").split())
            return False, text[:300]
        if case.find("skipped") is not None:
            return False, "skipped"
        return True, "all checks met"
    return False, "case missing from the results"


def run_cases():
    runner = get_runner("icarus")
    simulation = os.path.join(BUILD, "sim")
    runner.build(sources=sources(), hdl_toplevel="pll_ctrl", build_dir=simulation,
                 timescale=("1ps", "1ps"), always=True, log_file=os.path.join(BUILD, "build.log"))
    results = {}
    crashed = False
    for name in CASES:
        xml = os.path.join(BUILD, f"{name}.xml")
        if os.path.exists(xml):
            os.remove(xml)
        try:
            runner.test(test_module="test_pll_ctrl", hdl_toplevel="pll_ctrl", testcase=name,
                        test_dir=os.path.join(ROOT, "tb"), build_dir=simulation, results_xml=xml,
                        seed=1, log_file=os.path.join(BUILD, f"{name}.log"),
                        extra_env={"PYTHONPATH": os.pathsep.join([os.path.join(ROOT, "tb"), ROOT])})
        except Exception as error:
            crashed = True
            results[name] = (False, f"simulator error: {error}")
            continue
        results[name] = case_result(xml, name)
        if results[name][1].startswith("no result"):
            crashed = True
    return results, crashed


def run_reset_test():
    binary = os.path.join(BUILD, "reset_tb.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", binary, "-s", "reset_tb",
                    os.path.join(ROOT, "tb", "reset_tb.sv"), *sources()], check=True)
    output = subprocess.run(["vvp", "-n", binary], check=True, capture_output=True, text=True).stdout
    match = re.search(r"^unknown_outputs = (\d+)$", output, re.MULTILINE)
    if not match:
        raise SystemExit("the reset test printed no count of unknown outputs")
    return int(match.group(1))


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SystemExit(f"{tool} not found")
    os.makedirs(BUILD, exist_ok=True)
    results, crashed = run_cases()
    unknown = run_reset_test()
    failures = sum(1 for passed, _ in results.values() if not passed)
    for name in CASES:
        passed, reason = results[name]
        print(f"case {name}: {'pass' if passed else 'fail'} ({reason})")
    print(f"cases = {len(CASES)}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 1 if crashed else 0


if __name__ == "__main__":
    sys.exit(main())
