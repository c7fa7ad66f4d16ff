import math
import re
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

SECTION = re.compile(r"^corner (\S+) (\S+)\s*$")
PATH_CORNER = re.compile(r"^Corner: (\S+)\s*$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
ANTENNA = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$")
DRV = re.compile(r"^max (slew|fanout|cap) violation count (\d+)\s*$")


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise ReportError(f"{path} is empty")
    return text


def corner_slacks(text):
    """Slack of every path under each 'corner NAME CHECK' heading, in ns."""
    sections = {}
    starts = {}
    current = None
    for line in text.splitlines():
        heading = SECTION.match(line)
        if heading:
            current = (heading.group(1), heading.group(2))
            if current in sections:
                raise ReportError(f"corner {current[0]} {current[1]} is reported twice")
            sections[current] = []
            starts[current] = 0
            continue
        if current is None:
            if line.strip():
                raise ReportError("the report does not begin with a corner heading")
            continue
        if line.startswith("Startpoint:"):
            starts[current] += 1
        path_corner = PATH_CORNER.match(line)
        if path_corner and path_corner.group(1) != current[0]:
            raise ReportError(f"a path of corner {path_corner.group(1)} stands under corner {current[0]}")
        if "slack (" not in line:
            continue
        slack = SLACK.match(line)
        if not slack:
            raise ReportError(f"unreadable slack line: {line.strip()}")
        value = float(slack.group(1))
        if (slack.group(2) == "MET" and value < 0) or (slack.group(2) == "VIOLATED" and value > 0):
            raise ReportError(f"slack {value} is marked {slack.group(2)}")
        sections[current].append(value)
    for section, values in sections.items():
        if len(values) != starts[section]:
            raise ReportError(f"corner {section[0]} {section[1]} has {starts[section]} paths "
                              f"and {len(values)} slacks")
    return sections


def worst_slack(text, check, corners=CORNERS):
    """Worst slack of one check over the given corners, and the corner that sets it."""
    if check not in CHECKS:
        raise ReportError(f"unknown check {check}")
    sections = corner_slacks(text)
    worst = None
    for corner in corners:
        values = sections.get((corner, check))
        if values is None:
            raise ReportError(f"no {check} section for corner {corner}")
        if not values:
            raise ReportError(f"no {check} path reported at corner {corner}")
        value = min(values)
        if not math.isfinite(value) or abs(value) > 1e3:
            raise ReportError(f"{check} slack {value} at corner {corner} is not a path's")
        if worst is None or value < worst[0]:
            worst = (value, corner)
    return worst


def route_violations(log_text):
    """Violations left by the last iteration of the detailed router."""
    counts = [int(match.group(1)) for match in
              (VIOLATIONS.match(line) for line in log_text.splitlines()) if match]
    if not counts:
        raise ReportError("the detailed route log reports no violation count")
    if "Complete detail routing." not in log_text:
        raise ReportError("the detailed route log does not reach the end of routing")
    return counts[-1]


def antenna_violations(log_text):
    """Nets over the antenna ratio in the check after the last routing pass."""
    counts = [int(match.group(1)) for match in
              (ANTENNA.match(line) for line in log_text.splitlines()) if match]
    if not counts:
        raise ReportError("the antenna check reports no count")
    return counts[-1]


def drv_violations(finish_text):
    """Slew, fanout and capacitance violators of the final report, summed."""
    counts = {}
    for line in finish_text.splitlines():
        match = DRV.match(line)
        if match:
            counts[match.group(1)] = int(match.group(2))
    missing = {"slew", "fanout", "cap"} - set(counts)
    if missing:
        raise ReportError(f"the final report gives no {', '.join(sorted(missing))} violation count")
    return sum(counts.values())


def constraint_warnings(check_text):
    """Warnings of check_setup, under the heading that the flow writes first."""
    lines = check_text.splitlines()
    if not lines or lines[0].strip() != "check_setup":
        raise ReportError("the constraint check has no heading")
    return sum(1 for line in lines[1:] if line.startswith("Warning"))
