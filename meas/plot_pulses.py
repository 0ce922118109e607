"""Plot of the eight loaded pulse outputs over the last two periods of a run."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from edges import MeasureError, crossings, read_waves  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plot_pulses.py", description=__doc__)
    parser.add_argument("data", help="wrdata record with v(p0)..v(p7)")
    parser.add_argument("png")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--title", default="P0..P7 at 930 MHz, tt, extracted core (pulse930)")
    args = parser.parse_args(argv)
    try:
        t, waves = read_waves(args.data)
    except MeasureError as error:
        print(f"plot_pulses.py: error: {error}", file=sys.stderr)
        return 1

    rising, _ = crossings(t, waves[0], args.vdd / 2)
    if len(rising) < 3:
        print("plot_pulses.py: error: fewer than three P0 pulses", file=sys.stderr)
        return 1
    period = rising[-1] - rising[-2]
    window = (t >= rising[-3] - period / 4) & (t <= rising[-3] + 2 * period)

    figure, axis = plt.subplots(figsize=(8, 4.5), dpi=100)
    for k, wave in enumerate(waves):
        axis.plot((t[window] - rising[-3]) * 1e12, wave[window] + 1.5 * args.vdd * (7 - k) / 1.0, lw=1.2)
        axis.text(-period * 0.25e12, 1.5 * args.vdd * (7 - k) + 0.2, f"P{k}", fontsize=8)
    axis.set_xlabel("time from a P0 rising edge (ps)")
    axis.set_yticks([])
    axis.set_title(args.title, fontsize=10)
    axis.grid(axis="x", alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
