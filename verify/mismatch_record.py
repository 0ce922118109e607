"""Record of pulse spacing and duty over the fixed-seed mismatch samples at tt."""

import argparse
import sys
import tomllib
from pathlib import Path

import numpy as np

import mismatch
from mismatch import ROOT, RunError

SIM_FOLDER = ROOT / "build" / "mismatch_record"


def limits_of(root):
    """Maxima of the rows spacing_mismatch and duty, from the specification's limits."""
    with open(root / mismatch.CONFIG, "rb") as file:
        config = tomllib.load(file)
    if "include" not in config:
        raise RunError(f"{mismatch.CONFIG} includes no limits file")
    with open(root / config["include"], "rb") as file:
        rows = {row.get("name"): row for row in tomllib.load(file).get("spec", [])}
    try:
        return float(rows["spacing_mismatch"]["max"]), float(rows["duty"]["max"])
    except KeyError as error:
        raise RunError(f"{config['include']}: no max for {error}") from None


def summary(samples, spacing_limit, duty_limit):
    """Figures of the record. Sigma is about the mean over every pair (output) of every measured sample."""
    measured = [sample for sample in samples if sample.measured]
    figures = {
        "samples": len(samples),
        "measured": len(measured),
        "dead": [sample for sample in samples if not sample.measured],
    }
    for name, values, worst, limit in (
        ("spacing", [sample.spacing_deg for sample in measured],
         [sample.spacing_worst_deg for sample in measured], spacing_limit),
        ("duty", [sample.duty_pct for sample in measured],
         [sample.duty_worst_pct for sample in measured], duty_limit),
    ):
        if measured:
            values = np.concatenate(values)
            figures[name] = {
                "mean": float(values.mean()),
                "sigma": float(np.sqrt(np.mean((values - values.mean()) ** 2))),
                "worst": max(worst),
                "over": sum(1 for value in worst if value > limit),
                "limit": limit,
            }
        else:
            figures[name] = {"limit": limit, "over": 0}
    figures["failed"] = sum(
        1 for sample in samples
        if not sample.measured or sample.spacing_worst_deg > spacing_limit or sample.duty_worst_pct > duty_limit
    )
    return figures


def table(samples, spacing_limit, duty_limit, commit):
    """Markdown table of the record."""
    figures = summary(samples, spacing_limit, duty_limit)
    lines = [
        "| Figure | Measured samples | Mean | Sigma | Worst | Limit | Samples over the limit |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, label in (("spacing", "adjacent spacing error (deg)"), ("duty", "duty error (%)")):
        found = figures[name]
        if "sigma" in found:
            numbers = f"{found['mean']:.3f} | {found['sigma']:.3f} | {found['worst']:.3f}"
        else:
            numbers = "no sample measured | | "
        lines.append(f"| {label} | {figures['measured']} | {numbers} | {found['limit']:g} | {found['over']} |")
    lines.append(f"| outputs_ok below 8 | {len(figures['dead'])} | | | | | {len(figures['dead'])} |")
    lines += [
        "",
        f"Failed samples: {figures['failed']} of {figures['samples']} (a spacing error above "
        f"{spacing_limit:g} deg, a duty error above {duty_limit:g} %, or fewer than 8 outputs ok).",
    ]
    if figures["dead"]:
        lines.append("Samples with fewer than 8 outputs ok: " + ", ".join(
            f"{sample.name} ({sample.outputs_ok})" for sample in figures["dead"]) + ".")
    lines += [
        "Mean and sigma are over every pair (output) of every sample with 8 outputs ok, each error the mean "
        "over the measured periods. Worst and the counts use the bench's figures spacing_err_deg and "
        "duty_err_pct, the worst of any period.",
        f"Commit {commit}, pulse930 at tt, {figures['samples']} fixed-seed mismatch samples.",
    ]
    return "\n".join(lines) + "\n"


# Command line

def _parser():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=200, help="mismatch seeds, at least 2")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at a time")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "mismatch_record.md", help="table file")
    return parser


def main(argv=None):
    args = _parser().parse_args(argv)
    if args.samples < 2 or args.jobs < 1:
        print("mismatch_record.py: --samples must be 2 or more and --jobs 1 or more", file=sys.stderr)
        return 2

    # An old table must not stand for this run if it fails.
    args.out.unlink(missing_ok=True)
    try:
        commit = mismatch.commit(ROOT)
        periods = mismatch.periods_of(ROOT)
        spacing_limit, duty_limit = limits_of(ROOT)
        SIM_FOLDER.parent.mkdir(parents=True, exist_ok=True)
        output = mismatch.simulate(ROOT, args.samples, args.jobs, SIM_FOLDER.parent / "mismatch_record.log",
                                   out=SIM_FOLDER)
        _, samples = mismatch.collect(SIM_FOLDER, args.samples, periods, output)
    except (RunError, OSError) as error:
        print(f"mismatch_record.py: {error}", file=sys.stderr)
        return 1

    text = table(samples, spacing_limit, duty_limit, commit)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
