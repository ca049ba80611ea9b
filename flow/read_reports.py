#!/usr/bin/env python3
import math
import re
import sys

CORNERS = ("slow", "fast")
SECTION = re.compile(r"^(slow|fast) (max|min)$")
SLACK_ROW = re.compile(r"^(\S.*?)\s+(\S+)$")
SETUP_WARNING = re.compile(r"^Warning: There (?:is|are) \d+ ")
FINAL_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


def slacks(text):
    """Worst setup and hold slack over both corners, or None when the report is incomplete."""
    found = {}
    section = None
    for line in text.splitlines():
        line = line.rstrip()
        if SETUP_WARNING.match(line) or line.startswith(("[ERROR", "Error")):
            return None
        match = SECTION.match(line)
        if match:
            section = match.groups()
            if section in found:
                return None
            found[section] = []
            continue
        if section is None or not line or line.startswith(("Group", "---")):
            continue
        match = SLACK_ROW.match(line)
        if not match:
            return None
        try:
            value = float(match.group(2))
        except ValueError:
            return None
        if not math.isfinite(value):
            return None
        found[section].append(value)

    worst = {}
    for delay in ("max", "min"):
        values = []
        for corner in CORNERS:
            if not found.get((corner, delay)):
                return None
            values += found[(corner, delay)]
        worst[delay] = min(values)
    return worst["max"], worst["min"]


def violations(report, log):
    """Violations in the detailed router's report, or None when it and the router's last count differ."""
    counts = FINAL_COUNT.findall(log)
    if not counts:
        return None

    count = 0
    for line in report.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not line[0].isspace() or count == 0:
            return None
    return count if count == int(counts[-1]) else None


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError:
        return None


def main(arguments):
    if len(arguments) != 3:
        print("usage: read_reports.py TIMING_REPORT DRC_REPORT ROUTE_LOG", file=sys.stderr)
        return 2
    timing, report, log = (read(path) for path in arguments)
    if None in (timing, report, log):
        print("a report is missing", file=sys.stderr)
        return 1

    worst = slacks(timing)
    if worst is None:
        print(f"no slack of both corners in {arguments[0]}", file=sys.stderr)
        return 1
    count = violations(report, log)
    if count is None:
        print(f"no violation count agrees between {arguments[1]} and {arguments[2]}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {worst[0]:.4f}")
    print(f"hold_slack_ns = {worst[1]:.4f}")
    print(f"violations = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
