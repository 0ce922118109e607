"""Markdown table of each band's frequency span at every corner, from the tune bench's run folders."""

import argparse
import os
import re
import sys

CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold"]
BANDS = 8
LINE = re.compile(r"^\s*(f_(low|high)_b(\d)_mhz)\s*=\s*(\S+)\s*$")


class TableError(Exception):
    pass


def band_edges(path):
    """{band: (low, high)} in MHz from one tune run's post.log."""
    try:
        with open(path, encoding="utf-8") as file:
            text = file.read()
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"cannot read {path}: {error}") from None
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name, end, band, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise TableError(f"{path}: {name} is not a number: {value!r}") from None
        if not number > 0:
            raise TableError(f"{path}: {name} is not a positive frequency: {value!r}")
        if name in found:
            raise TableError(f"{path}: {name} given twice")
        found[name] = number
    edges = {}
    for band in range(BANDS):
        try:
            low, high = found[f"f_low_b{band}_mhz"], found[f"f_high_b{band}_mhz"]
        except KeyError as error:
            raise TableError(f"{path}: no {error.args[0]}") from None
        if high <= low:
            raise TableError(f"{path}: band {band} runs from {low} down to {high} MHz")
        edges[band] = (low, high)
    return edges


def table(runs):
    """Rows of band, then low to high at each corner, from {corner: edges}."""
    lines = [
        "| Band | " + " | ".join(runs) + " |",
        "|---|" + "---|" * len(runs),
    ]
    for band in range(BANDS):
        cells = [f"{runs[corner][band][0]:.0f} to {runs[corner][band][1]:.0f}" for corner in runs]
        lines.append(f"| {band} | " + " | ".join(cells) + " |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the tune bench's folder of a signoff run, with one folder a corner")
    args = parser.parse_args(argv)
    try:
        runs = {corner: band_edges(os.path.join(args.folder, corner, "post.log")) for corner in CORNERS}
    except TableError as error:
        print(f"band_table.py: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(table(runs)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
