"""OpenROAD flow figures from the routing and timing reports"""

import argparse
import math
import re
import sys
from pathlib import Path

SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$")
CORNER = re.compile(r"^Corner: (\S+)\s*$")
BBOX = re.compile(r"^\s+bbox = \(\s*-?[\d.]+,\s*-?[\d.]+\s*\) - \(\s*-?[\d.]+,\s*-?[\d.]+\s*\) on Layer \S+\s*$")
CHECKS = {"max": "setup", "min": "hold"}


class ReportError(Exception):
    """A flow report is missing, or says something that cannot be read."""


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such report, so the flow did not finish")
    return path.read_text()


def route_violations(text, name="drc report"):
    """Count the detailed router's violations; an empty report means none."""
    count = 0
    open_entry = None
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            if open_entry is not None and not open_entry:
                raise ReportError(f"{name}:{number - 1}: violation without a bbox line")
            count += 1
            open_entry = False
        elif open_entry is None:
            raise ReportError(f"{name}:{number}: '{line.strip()}' before any violation")
        elif BBOX.match(line):
            if open_entry:
                raise ReportError(f"{name}:{number}: second bbox line in one violation")
            open_entry = True
        elif not re.match(r"^\s+(srcs|comment):", line):
            raise ReportError(f"{name}:{number}: unexpected line '{line.strip()}'")
    if open_entry is False:
        raise ReportError(f"{name}: last violation has no bbox line")
    return count


def worst_slacks(text, corners, name="timing report", checks=("setup", "hold"), registers_only=False):
    """Worst slack of each check over every path and corner of an OpenSTA report.

    With registers_only, every path must start and end at a flip-flop.
    """
    found = {}
    path_type = corner = None
    in_path = False
    pending_end = None
    for number, line in enumerate(text.splitlines(), start=1):
        if pending_end is not None:
            if registers_only and "flip-flop" not in line:
                raise ReportError(f"{name}:{number}: {pending_end} is not a register's, '{line.strip()}'")
            pending_end = None
            continue
        if line.startswith("Startpoint:"):
            if in_path:
                raise ReportError(f"{name}:{number}: path without a slack line")
            in_path = True
            path_type = corner = None
            pending_end = "startpoint"
            continue
        if line.startswith("Endpoint:") and in_path:
            pending_end = "endpoint"
            continue
        match = PATH_TYPE.match(line)
        if match and in_path:
            path_type = match.group(1)
            continue
        match = CORNER.match(line)
        if match and in_path:
            corner = match.group(1)
            continue
        if "slack (" not in line:
            continue
        match = SLACK.match(line)
        if not match or not in_path:
            raise ReportError(f"{name}:{number}: unexpected slack line '{line.strip()}'")
        if path_type is None or corner is None:
            raise ReportError(f"{name}:{number}: slack of a path with no type or corner")
        if corner not in corners:
            raise ReportError(f"{name}:{number}: corner {corner} is not one of {' '.join(corners)}")
        try:
            slack = float(match.group(1))
        except ValueError:
            raise ReportError(f"{name}:{number}: slack '{match.group(1)}' is not a number") from None
        if not math.isfinite(slack) or abs(slack) > 1e6:
            raise ReportError(f"{name}:{number}: slack {match.group(1)} is not a path's")
        if (match.group(2) == "VIOLATED") != (slack < 0) and slack != 0:
            raise ReportError(f"{name}:{number}: slack {slack} marked {match.group(2)}")
        if CHECKS[path_type] not in checks:
            raise ReportError(f"{name}:{number}: {CHECKS[path_type]} path in a report of {' and '.join(checks)}")
        key = (corner, CHECKS[path_type])
        found[key] = min(slack, found.get(key, slack))
        in_path = False
    if in_path:
        raise ReportError(f"{name}: last path has no slack line")
    missing = [f"{corner} {check}" for corner in corners for check in checks
               if (corner, check) not in found]
    if missing:
        raise ReportError(f"{name}: no path for {', '.join(missing)}")
    return {check: min(found[(corner, check)] for corner in corners) for check in checks}, found


def check_setup(text, name="setup check"):
    """check_setup prints nothing when every port and endpoint is constrained."""
    if text.strip():
        first = text.strip().splitlines()[0]
        raise ReportError(f"{name}: constraints incomplete, '{first}'")


def figures(drc_path, timing_path, register_path, setup_path, corners):
    check_setup(read(setup_path), str(setup_path))
    violations = route_violations(read(drc_path), str(drc_path))
    worst, by_corner = worst_slacks(read(timing_path), corners, str(timing_path))
    registers, register_by_corner = worst_slacks(read(register_path), corners, str(register_path),
                                                 checks=("setup",), registers_only=True)
    for (corner, check), slack in sorted(by_corner.items()):
        print(f"{corner} corner: worst {check} slack {slack:.4f} ns", flush=True)
    for (corner, check), slack in sorted(register_by_corner.items()):
        print(f"{corner} corner: worst register-to-register {check} slack {slack:.4f} ns", flush=True)
    return {"route_violations": violations,
            "setup_slack_ns": worst["setup"],
            "hold_slack_ns": worst["hold"],
            "register_setup_slack_ns": registers["setup"]}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drc", required=True, help="detailed router's violation report")
    parser.add_argument("--timing", required=True, help="report_checks of every corner after routing")
    parser.add_argument("--register-timing", required=True,
                        help="report_checks of register-to-register setup at every corner after routing")
    parser.add_argument("--setup-check", required=True, help="check_setup -verbose output")
    parser.add_argument("--corners", nargs="+", required=True)
    args = parser.parse_args(argv)
    try:
        values = figures(args.drc, args.timing, args.register_timing, args.setup_check, args.corners)
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {values['route_violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"register_setup_slack_ns = {values['register_setup_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
