"""Histograms of spacing and duty error over the fixed-seed mismatch samples of pulse930."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import edges  # noqa: E402
import runs  # noqa: E402

SAMPLE = re.compile(r"^tt_sample_(\d+)$")


@dataclass
class Record:
    spacing_deg: list = field(default_factory=list)
    duty_pct: list = field(default_factory=list)
    measured: list = field(default_factory=list)
    short: list = field(default_factory=list)
    unfinished: list = field(default_factory=list)


def sample_folders(folder):
    """The tt_sample_N folders below folder, by N."""
    found = [(int(match[1]), path) for path in Path(folder).iterdir()
             if path.is_dir() and (match := SAMPLE.match(path.name))]
    if not found:
        raise edges.MeasureError(f"no tt_sample_N folders in {folder}")
    return [path for _, path in sorted(found)]


def read_record(folder, periods):
    """Signed per-pair spacing and per-output duty errors of every sample that left a record.

    A folder without pulses.txt is a run that did not finish, and a sample
    with fewer than eight outputs ok adds no errors. Both are listed.
    """
    record = Record()
    for sample in sample_folders(folder):
        path = sample / "pulses.txt"
        if not path.is_file():
            record.unfinished.append(sample.name)
            continue
        vdd = runs.supply(sample)
        t, waves = edges.read_waves(path)
        try:
            errors = edges.pulse_errors(edges.edges_from_waves(t, waves, vdd / 2), periods)
        except edges.TooFewPairsError:
            record.short.append(sample.name)
            continue
        if errors.outputs_ok < edges.OUTPUTS:
            record.short.append(sample.name)
            continue
        record.measured.append(sample.name)
        record.spacing_deg.append(errors.spacing_deg)
        record.duty_pct.append(errors.duty_pct)
    if not record.measured:
        raise edges.MeasureError(f"no sample in {folder} has all {edges.OUTPUTS} outputs ok")
    return record


def plot(record, spacing_limit, duty_limit, periods, png):
    figure, axes = plt.subplots(1, 2, figsize=(7, 4.5), dpi=100)
    for axis, values, limit, label in (
        (axes[0], record.spacing_deg, spacing_limit, "adjacent spacing error (deg)"),
        (axes[1], record.duty_pct, duty_limit, "duty error (% of the period)"),
    ):
        values = np.concatenate(values)
        reach = max(1.25 * limit, float(np.abs(values).max()) * 1.05)
        outside = int(np.count_nonzero(np.abs(values) > limit))
        counts, _, _ = axis.hist(values, bins=np.linspace(-reach, reach, 41), color="tab:blue", alpha=0.8,
                  label=f"{len(values)} values, {outside} outside")
        axis.axvline(-limit, color="tab:red", lw=1.2, ls="--", label=f"limit \u00b1{limit:g}")
        axis.axvline(limit, color="tab:red", lw=1.2, ls="--")
        axis.legend(loc="upper left", fontsize=8)
        axis.set_ylim(0, 1.3 * counts.max())
        axis.set_xlabel(label)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("count")

    note = f"{len(record.measured)} mismatch samples at tt, 8 values each, mean of {periods} periods"
    if record.short:
        note += f", {len(record.short)} samples with outputs missing left out"
    figure.text(0.5, 0.01, note, ha="center", fontsize=8)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(png, metadata={"Software": "meas/plot_mismatch.py"})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plot_mismatch.py", description=__doc__)
    parser.add_argument("runs", help="folder of the pulse930 runs, tt_sample_N below it")
    parser.add_argument("png")
    parser.add_argument("--config", type=Path, default=runs.CONFIG, help="configuration holding the limits")
    args = parser.parse_args(argv)
    try:
        periods = runs.post_periods("pulse930", args.config)
        spacing_limit = runs.limit("spacing_mismatch", "max", args.config)
        duty_limit = runs.limit("duty_mismatch", "max", args.config)
        record = read_record(args.runs, periods)
    except (edges.MeasureError, runs.RecordError) as error:
        print(f"plot_mismatch.py: error: {error}", file=sys.stderr)
        return 1
    plot(record, spacing_limit, duty_limit, periods, args.png)

    print(f"{args.png}: {len(record.measured)} samples measured")
    for label, names in (("with outputs missing", record.short), ("without a record", record.unfinished)):
        if names:
            print(f"{len(names)} samples {label}, left out: {', '.join(names)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
