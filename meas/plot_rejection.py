"""Plot of third- and fifth-harmonic rejection against frequency from a sweep table."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import budget  # noqa: E402
import runs  # noqa: E402


def plot(rows, hr3_limit, png):
    ordered = sorted(rows, key=lambda item: item[0]["freq_mhz"])
    mhz = [row["freq_mhz"] for row, _ in ordered]
    # Rows that share a frequency (two bands) are shown as points only
    line = "-" if len(set(mhz)) == len(mhz) else ""
    figure, axis = plt.subplots(figsize=(7, 4.5), dpi=100)
    axis.plot(mhz, [found.hr3_db for _, found in ordered], marker="o", ms=4, lw=1.2, ls=line,
              label="third (hr3_db)")
    axis.plot(mhz, [found.hr5_db for _, found in ordered], marker="s", ms=4, lw=1.2, ls=line,
              label="fifth (hr5_db)")
    axis.axhline(hr3_limit, color="tab:red", lw=1.2, ls="--", label=f"third, stretch limit {hr3_limit:g} dB")
    axis.set_xlabel("LO frequency (MHz)")
    axis.set_ylabel("rejection, worst output (dB)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png, metadata={"Software": "meas/plot_rejection.py"})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plot_rejection.py", description=__doc__)
    parser.add_argument("table", help="sweep table with the columns that budget.py reads")
    parser.add_argument("png")
    parser.add_argument("--config", type=Path, default=runs.CONFIG, help="configuration holding the limits")
    args = parser.parse_args(argv)
    try:
        hr3_limit = runs.limit("hd3_rejection", "min", args.config)
        rows = budget.table_rejection(args.table)
    except (budget.BudgetError, runs.RecordError) as error:
        print(f"plot_rejection.py: error: {error}", file=sys.stderr)
        return 1
    plot(rows, hr3_limit, args.png)
    worst = min(found.hr3_db for _, found in rows)
    print(f"{args.png}: {len(rows)} rows, worst hr3_db {worst:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
