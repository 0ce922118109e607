"""Each block's shortest bench at the crossings of the specification's ranges.

Writes a configuration with the crossing corners into build/verify, runs
`signoff sim` on it once and prints a markdown table of every row's figure
at each crossing, marking the misses.
"""

import argparse
import csv
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ["pulse930", "pulse_top", "start_discharged", "tune"]

# name, process, vdd, temp, passives
CROSSINGS = [
    ("ff_hot_low", "ff", 1.08, 85, "bcs"),
    ("ss_bcs_low", "ss", 1.08, 85, "bcs"),
    ("ss_bcs_high", "ss", 1.32, 85, "bcs"),
    ("ff_wcs_low", "ff", 1.08, -20, "wcs"),
    ("ff_wcs_high", "ff", 1.32, -20, "wcs"),
    ("sf_typ", "sf", 1.2, 27, "typ"),
    ("fs_typ", "fs", 1.2, 27, "typ"),
]


class CrossingError(Exception):
    """A run or a result that cannot be read."""


def configuration():
    lines = ['include = "signoff/octophase.toml"', ""]
    for name, process, vdd, temp, passives in CROSSINGS:
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
        lines += [f'{part} = "{passives}"' for part in ("res", "cap", "hbt")] + [""]
    return "\n".join(lines)


def limits():
    rows = {}
    for path in (ROOT / "signoff/octophase.limits.toml", ROOT / "signoff/octophase.toml"):
        with open(path, "rb") as stream:
            for row in tomllib.load(stream).get("spec", []):
                rows[row["name"]] = row
    return rows


def read_values(path):
    if not path.is_file():
        raise CrossingError(f"no values in {path}")
    values = {}
    with open(path, newline="") as stream:
        for record in csv.DictReader(stream):
            try:
                values[(record["row"], record["where"])] = float(record["value"])
            except (KeyError, ValueError):
                raise CrossingError(f"{path}: unreadable record {record}") from None
    return values


def missed(row, value):
    if row.get("stretch"):
        return False
    return ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])


def table(values, rows):
    names = [name for name in rows if any(key[0] == name for key in values)]
    header = "| Row | Limit | " + " | ".join(name for name, *_ in CROSSINGS) + " |"
    lines = [header, "|" + "---|" * (len(CROSSINGS) + 2)]
    misses = 0
    for name in names:
        row = rows[name]
        bound = " ".join(filter(None, [f"≥ {row['min']:g}" if "min" in row else "",
                                       f"≤ {row['max']:g}" if "max" in row else "", row.get("unit", "")]))
        cells = []
        for corner, *_ in CROSSINGS:
            value = values.get((name, corner))
            if value is None:
                cells.append("no value")
                misses += 1
            elif missed(row, value):
                cells.append(f"**{value:.4g}** (missed)")
                misses += 1
            else:
                cells.append(f"{value:.4g}")
        lines.append(f"| {name} | {bound} | " + " | ".join(cells) + " |")
    return "\n".join(lines), misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crossings.py", description=__doc__)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default="build/crossings.md")
    args = parser.parse_args(argv)
    folder = ROOT / "build/verify"
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / "crossings.toml"
    config.write_text(configuration())
    out = ROOT / args.out
    out.unlink(missing_ok=True)
    corners = ",".join(name for name, *_ in CROSSINGS)
    command = ["signoff", "sim", str(config.relative_to(ROOT)), *BENCHES, "--corner", corners,
               "--samples", "0", "-j", str(args.jobs), "--out", "build/verify/crossings"]
    print(" ".join(command), flush=True)
    subprocess.run(command, cwd=ROOT)
    try:
        values = read_values(ROOT / "build/verify/crossings/spec/values.csv")
        text, misses = table(values, limits())
    except CrossingError as error:
        print(f"crossings.py: error: {error}", file=sys.stderr)
        return 1
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    note = f"Commit {commit}{' with uncommitted changes' if dirty else ''}, {len(CROSSINGS)} crossings, {misses} misses."
    out.write_text(text + "\n\n" + note + "\n")
    print(text + "\n\n" + note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
