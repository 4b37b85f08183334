"""Slack and violation figures of the controller's OpenROAD flow, from its reports and logs."""
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
LIMIT_CHECKS = ("max slew", "max fanout", "max cap")


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


def last_count(text, pattern, source):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise ReportError(f"{source} has no line matching {pattern!r}")
    return int(found[-1])


def corner_slacks(text):
    slacks = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in CORNERS and words[1] in CHECKS:
            try:
                slacks[words[0], words[1]] = float(words[2])
            except ValueError:
                raise ReportError(f"slack not a number: {line!r}")
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise ReportError("no slack for " + ", ".join(missing))
    return slacks


def worst_slacks(text):
    slacks = corner_slacks(text)
    return {check: min(slacks[corner, check] for corner in CORNERS) for check in CHECKS}


# VIOLATIONS
# Routing DRC comes from the detailed router's last pass, and its report must list as many.
# Antenna nets come from the check after routing, and the slew, fanout and capacitance
# violators from the finish report.
def violations(route_log, drc_report, finish_report):
    routing = last_count(route_log, r"Number of violations = (\d+)", "route log")
    listed = len(re.findall(r"^\s*violation type", drc_report, re.MULTILINE))
    if listed != routing:
        raise ReportError(f"route log counts {routing} DRC violations, its report lists {listed}")
    antenna = last_count(route_log, r"Found (\d+) net violations", "route log")
    limits = sum(last_count(finish_report, rf"^{name} violation count (\d+)", "finish report")
                 for name in LIMIT_CHECKS)
    return routing + antenna + limits


def figures(reports, logs):
    reports, logs = Path(reports), Path(logs)
    slacks = worst_slacks(read(reports / "6_corner_slack.rpt"))
    count = violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"),
                       read(reports / "6_finish.rpt"))
    return {"setup_slack_ns": slacks["setup"], "hold_slack_ns": slacks["hold"], "violations": count}


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m tools.flow_report REPORTS LOGS")
    try:
        values = figures(*argv)
    except ReportError as error:
        sys.exit(f"flow report: {error}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"violations = {values['violations']}")


if __name__ == "__main__":
    main(sys.argv[1:])
