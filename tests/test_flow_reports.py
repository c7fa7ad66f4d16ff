import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "flow"))
import reports  # noqa: E402


def section(corner, check, slacks):
    """A corner heading and one short path report for each slack."""
    lines = [f"corner {corner} {check}"]
    for number, slack in enumerate(slacks):
        state = "MET" if slack >= 0 else "VIOLATED"
        lines += [f"Startpoint: start{number}", f"Endpoint: end{number}", f"Corner: {corner}", "",
                  f"{slack:34.4f}   slack ({state})", ""]
    return "\n".join(lines) + "\n"


def case_report():
    return (CASES / "flow_corner_slack.rpt").read_text()


def test_known_report_gives_setup_at_slow_and_hold_at_fast():
    assert reports.worst_slack(case_report(), "setup") == (pytest.approx(0.0612, abs=1e-6), "slow")
    assert reports.worst_slack(case_report(), "hold") == (pytest.approx(0.0453, abs=1e-6), "fast")


def test_each_corner_keeps_its_own_worst():
    sections = reports.corner_slacks(case_report())
    assert min(sections[("fast", "setup")]) == pytest.approx(0.5730, abs=1e-6)
    assert min(sections[("slow", "hold")]) == pytest.approx(0.1071, abs=1e-6)


def test_violated_slack_stays_negative():
    text = case_report().replace("0.0612   slack (MET)", "-0.0612   slack (VIOLATED)")
    assert reports.worst_slack(text, "setup") == (pytest.approx(-0.0612, abs=1e-6), "slow")


@pytest.mark.parametrize("check", ["setup", "hold"])
def test_worst_corner_is_found_in_both_orders(check):
    other = "hold" if check == "setup" else "setup"
    slow = section("slow", check, [0.30, -0.12]) + section("slow", other, [1.0])
    fast = section("fast", check, [0.05, 0.20]) + section("fast", other, [1.0])
    assert reports.worst_slack(slow + fast, check) == (pytest.approx(-0.12), "slow")
    assert reports.worst_slack(fast + slow, check) == (pytest.approx(-0.12), "slow")
    slow = section("slow", check, [0.30, 0.12]) + section("slow", other, [1.0])
    fast = section("fast", check, [-0.05, 0.20]) + section("fast", other, [1.0])
    assert reports.worst_slack(slow + fast, check) == (pytest.approx(-0.05), "fast")
    assert reports.worst_slack(fast + slow, check) == (pytest.approx(-0.05), "fast")


def test_missing_corner_fails():
    text = section("slow", "setup", [0.2]) + section("slow", "hold", [0.1])
    with pytest.raises(reports.ReportError, match="fast"):
        reports.worst_slack(text, "setup")


def test_corner_without_paths_fails():
    text = section("slow", "hold", [0.1]) + "corner fast hold\nNo paths found.\n"
    with pytest.raises(reports.ReportError, match="no hold path"):
        reports.worst_slack(text, "hold")


@pytest.mark.parametrize("damage", [
    ("0.0612   slack (MET)", "0.06x2   slack (MET)"),
    ("0.0612   slack (MET)", "-0.0612   slack (MET)"),
    ("0.0453   slack (MET)", "0.0453   slack (VIOLATED)"),
    ("0.0612   slack (MET)", ""),
    ("Corner: fast", "Corner: slow"),
    ("corner slow setup", "corner slow setup\ncorner slow setup"),
])
def test_garbled_report_fails(damage):
    text = case_report().replace(*damage, 1)
    with pytest.raises(reports.ReportError):
        reports.worst_slack(text, "setup")


def test_missing_and_empty_reports_fail(tmp_path):
    with pytest.raises(reports.ReportError, match="missing"):
        reports.read(tmp_path / "6_corner_slack.rpt")
    (tmp_path / "empty.rpt").write_text("\n")
    with pytest.raises(reports.ReportError, match="empty"):
        reports.read(tmp_path / "empty.rpt")


def test_route_violations_are_those_of_the_last_iteration():
    log = (CASES / "flow_route.log").read_text()
    assert reports.route_violations(log) == 3
    assert reports.antenna_violations(log) == 1


def test_drv_violations_add_slew_fanout_and_capacitance():
    assert reports.drv_violations((CASES / "flow_finish.rpt").read_text()) == 3
    with pytest.raises(reports.ReportError, match="fanout"):
        reports.drv_violations("max slew violation count 0\nmax cap violation count 0\n")


def test_unfinished_route_fails():
    log = (CASES / "flow_route.log").read_text()
    with pytest.raises(reports.ReportError):
        reports.route_violations(log.replace("Complete detail routing.", ""))
    with pytest.raises(reports.ReportError):
        reports.route_violations("[INFO DRT-0194] Start detail routing.\n")
    with pytest.raises(reports.ReportError):
        reports.antenna_violations("[INFO ANT-0002] Found some net violations.\n")


def test_constraint_warnings_are_counted_under_the_heading():
    assert reports.constraint_warnings((CASES / "flow_check_setup.rpt").read_text()) == 2
    assert reports.constraint_warnings("check_setup\n") == 0
    with pytest.raises(reports.ReportError):
        reports.constraint_warnings("Warning: There is 1 input port missing set_input_delay.\n")


def fake_run(work, slack_text, route_log):
    report_dir = work / "reports" / "ihp-sg13g2" / "pll_ctrl" / "base"
    log_dir = work / "logs" / "ihp-sg13g2" / "pll_ctrl" / "base"
    report_dir.mkdir(parents=True)
    log_dir.mkdir(parents=True)
    (report_dir / "6_corner_slack.rpt").write_text(slack_text)
    (log_dir / "5_2_route.log").write_text(route_log)
    (report_dir / "6_finish.rpt").write_text((CASES / "flow_finish.rpt").read_text())
    (report_dir / "6_check_setup.rpt").write_text((CASES / "flow_check_setup.rpt").read_text())


def read_figures(work):
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "run.py"), "--reports-only", "--work", str(work)],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result.returncode, figures


def test_bench_prints_the_report_figures(tmp_path):
    fake_run(tmp_path, case_report(), (CASES / "flow_route.log").read_text())
    code, figures = read_figures(tmp_path)
    assert code == 0
    assert figures == {"route_drc_violations": 3, "antenna_violations": 1, "route_violations": 4,
                       "drv_violations": 3, "constraint_warnings": 2, "setup_slack_ns": 0.0612, "hold_slack_ns": 0.0453}


def test_bench_fails_without_reports(tmp_path):
    code, figures = read_figures(tmp_path)
    assert code != 0 and not figures
    fake_run(tmp_path, section("slow", "setup", [0.2]), (CASES / "flow_route.log").read_text())
    code, figures = read_figures(tmp_path)
    assert code != 0 and not figures
