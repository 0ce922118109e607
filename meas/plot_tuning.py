"""Plot of frequency against VCTRL in every band at each corner, from kvco run folders."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import runs  # noqa: E402
from edges import MeasureError, read_waves  # noqa: E402
from tuning import BAND_HIGH_MHZ, BAND_LOW_MHZ, CONTROLS, step_frequencies  # noqa: E402

BANDS = range(8)


def _signal(path):
    """The one column of a kvco record that is neither time nor a control."""
    try:
        with open(path, encoding="utf-8") as file:
            header = file.readline().lower().split()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    others = [name for name in header if name != "time" and name not in CONTROLS]
    if len(others) != 1:
        raise MeasureError(f"{path}: expected one signal column beside the controls, found {others}")
    return others[0]


def band_sweep(folder, band, signal=None):
    """(vctrl, MHz) of each step of one kvco run, checked against its band."""
    path = Path(folder) / "kvco.txt"
    vdd = runs.supply(folder)
    signal = signal or _signal(path)
    t, (output, control, *bits) = read_waves(path, [signal] + CONTROLS)
    steps = step_frequencies(t, output, control, bits, vdd)
    codes = {code for code, _, _, _ in steps}
    if codes != {band}:
        raise MeasureError(f"{path}: band codes {sorted(codes)} in a run of band {band}")
    if len(steps) < 2:
        raise MeasureError(f"{path}: {len(steps)} control step(s), at least 2 needed")
    return sorted((vctrl, mhz) for _, vctrl, mhz, _ in steps)


def sweeps(folder, corners, bands=BANDS, signal=None):
    """{corner: {band: [(vctrl, MHz)]}} from the folders CORNER_band_N."""
    found = {}
    for corner in corners:
        found[corner] = {}
        for band in bands:
            run = Path(folder) / f"{corner}_band_{band}"
            if not run.is_dir():
                raise MeasureError(f"no run folder {run}")
            found[corner][band] = band_sweep(run, band, signal)
    return found


def plot(found, png):
    corners = list(found)
    columns = 2
    rows = (len(corners) + columns - 1) // columns
    figure, axes = plt.subplots(rows, columns, figsize=(7, 4.5), dpi=100, sharex=True, sharey=True,
                                squeeze=False)
    colours = plt.get_cmap("viridis")
    for axis, corner in zip(axes.flat, corners):
        for band, steps in found[corner].items():
            volts, mhz = zip(*steps)
            axis.plot(volts, mhz, marker="o", markersize=2.5, lw=1.2, color=colours(band / 7.5),
                      label=f"band {band}")
        for edge in (BAND_LOW_MHZ, BAND_HIGH_MHZ):
            axis.axhline(edge, color="black", lw=0.8, ls="--")
        axis.text(0.03, 0.95, corner, transform=axis.transAxes, va="top", fontsize=9,
                  bbox={"facecolor": "white", "edgecolor": "none", "pad": 1})
        axis.grid(alpha=0.3)
    for axis in axes.flat[len(corners):]:
        axis.set_visible(False)

    # Range edges labelled once
    right = axes[0, -1]
    for edge in (BAND_LOW_MHZ, BAND_HIGH_MHZ):
        right.annotate(f"{edge:.0f} MHz", (1.0, edge), xycoords=("axes fraction", "data"),
                       xytext=(3, 0), textcoords="offset points", va="center", fontsize=8)
    for axis in axes[-1]:
        axis.set_xlabel("VCTRL (V)")
    for axis in axes[:, 0]:
        axis.set_ylabel("frequency (MHz)")
    handles, labels = axes[0, 0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="center right", fontsize=8, frameon=False)
    figure.tight_layout(rect=(0, 0, 0.84, 1))
    figure.savefig(png, metadata={"Software": "meas/plot_tuning.py"})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plot_tuning.py", description=__doc__)
    parser.add_argument("runs", help="folder of the kvco runs, CORNER_band_N below it")
    parser.add_argument("png")
    parser.add_argument("--config", type=Path, default=runs.CONFIG, help="configuration naming the corners")
    parser.add_argument("--signal", help="column of the ring output, default the one beside the controls")
    args = parser.parse_args(argv)
    try:
        found = sweeps(args.runs, runs.corners(args.config), signal=args.signal)
    except (MeasureError, runs.RecordError) as error:
        print(f"plot_tuning.py: error: {error}", file=sys.stderr)
        return 1
    plot(found, args.png)
    lowest = min(mhz for bands in found.values() for steps in bands.values() for _, mhz in steps)
    highest = max(mhz for bands in found.values() for steps in bands.values() for _, mhz in steps)
    print(f"{args.png}: {len(found)} corners, {len(BANDS)} bands, {lowest:.0f} to {highest:.0f} MHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
