"""Figures of the order monitor's Icarus runs, summed over the designs simulated."""

import argparse
import re
import sys


class BenchError(Exception):
    pass


def count(path, name):
    """The one count that a run printed as 'name = N' on a line of its own."""
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S*)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"{path} has {len(found)} '{name} =' lines, expected 1")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"{path}: {name} is '{found[0]}', not a count")
    return int(found[0])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ctrl_bench.py", description=__doc__)
    parser.add_argument("--bench", nargs="+", required=True, help="logs of the self-checking testbench")
    parser.add_argument("--reset", nargs="+", required=True, help="logs of the reset test")
    args = parser.parse_args(argv)
    try:
        failures = [count(path, "failures") for path in args.bench]
        unknown = [count(path, "unknown_outputs") for path in args.reset]
    except BenchError as error:
        print(f"ctrl_bench.py: error: {error}", file=sys.stderr)
        return 1
    for path, value in zip(args.bench, failures):
        print(f"{path}: failures {value}", file=sys.stderr)
    for path, value in zip(args.reset, unknown):
        print(f"{path}: unknown outputs {value}", file=sys.stderr)
    print(f"failures = {sum(failures)}")
    print(f"unknown_outputs = {sum(unknown)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
