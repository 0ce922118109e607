"""Figures of the order monitor's stock-flow run: violations left and worst slack at each corner."""

import argparse
import math
import re
import sys


class FlowError(Exception):
    pass


def read(path):
    try:
        with open(path) as stream:
            return stream.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}")


def drc_violations(report_path):
    """Violations in the detailed router's DRC report, which it leaves empty when clean."""
    text = read(report_path)
    count = len(re.findall(r"^\s*violation type\s*:", text, re.M))
    if text.strip() and count == 0:
        raise FlowError(f"{report_path} holds text but no 'violation type' entry")
    return count


def antenna_violations(log_path):
    """Nets that break the antenna rule, from the ANT-0002 line of check_antennas."""
    found = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", read(log_path))
    if len(found) != 1:
        raise FlowError(f"{log_path} has {len(found)} ANT-0002 lines, expected 1")
    return int(found[0])


def worst_slack(log_path):
    """Worst of setup and hold slack, in ns, from report_worst_slack -max and -min."""
    text = read(log_path)
    slacks = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"{log_path} has {len(found)} 'worst slack {kind}' lines, expected 1")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"{log_path}: worst slack {kind} is '{found[0]}', not a number")
        if not math.isfinite(value) or abs(value) > 1e3:
            raise FlowError(f"{log_path}: worst slack {kind} is {found[0]}, so no path was timed")
        slacks[kind] = value
    return min(slacks.values())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ctrl_flow.py", description=__doc__)
    parser.add_argument("--drc", required=True, help="detailed router's DRC report")
    parser.add_argument("--antenna", required=True, help="log of check_antennas on the final layout")
    parser.add_argument("--slow", required=True, help="OpenSTA log at the slow corner")
    parser.add_argument("--fast", required=True, help="OpenSTA log at the fast corner")
    args = parser.parse_args(argv)
    try:
        violations = drc_violations(args.drc) + antenna_violations(args.antenna)
        slow = worst_slack(args.slow)
        fast = worst_slack(args.fast)
    except FlowError as error:
        print(f"ctrl_flow.py: error: {error}", file=sys.stderr)
        return 1
    print(f"violations = {violations}")
    print(f"slack_slow_ns = {slow:.4f}")
    print(f"slack_fast_ns = {fast:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
