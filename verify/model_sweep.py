"""The real-number model across 420 to 960 MHz: pulse timing against frequency, for the documents."""

import argparse
import csv
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "meas"))

import model_bench  # noqa: E402
import model_fit  # noqa: E402
from edges import MeasureError  # noqa: E402

OUTPUTS = model_fit.OUTPUTS
HELD_EDGES = 10


def pulse_edges(text, count):
    """{setting: (ck rises, {k: rises}, {k: falls})} in ps from the probe's output."""
    found = {index: ([], {k: [] for k in range(OUTPUTS)}, {k: [] for k in range(OUTPUTS)}) for index in range(count)}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("ck", "rise", "fall"):
            continue
        try:
            if fields[0] == "ck":
                found[int(fields[1])][0].append(float(fields[2]))
            else:
                slot = 1 if fields[0] == "rise" else 2
                found[int(fields[1])][slot][int(fields[2])].append(float(fields[3]))
        except (IndexError, KeyError, ValueError):
            raise MeasureError(f"model output line not understood: {line!r}") from None
    return found


def timing(ck, rises, falls):
    """Period, and each output's rise after P0's and high time, over the last whole period, in ps."""
    if len(ck) < 3:
        raise MeasureError("fewer than three CK edges in a setting")
    period = ck[-1] - ck[-2]
    starts = [r for r in rises[0] if r < ck[-1] - period]
    if not starts:
        raise MeasureError("P0 does not rise a whole period before the setting ends")
    start = starts[-1]
    rise_after, widths = [], []
    for k in range(OUTPUTS):
        later = [r for r in rises[k] if r >= start - period / 16]
        if not later:
            raise MeasureError(f"P{k} does not rise after P0")
        falls_after = [f for f in falls[k] if f > later[0]]
        if not falls_after:
            raise MeasureError(f"P{k} does not fall after its rise")
        rise_after.append(later[0] - start)
        widths.append(falls_after[0] - later[0])
    return period, rise_after, widths


def settings_for(p, vdd, targets):
    return [model_bench.pick_pulse_setting(p, vdd, target) for target in targets]


def run_model(parameters, settings, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_sweep_settings.txt").write_text("".join(f"{code} {vctrl:.6f}\n" for code, vctrl in settings))
    binary = folder / "model_sweep.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), model_bench.MODEL, model_bench.PROBE], check=True)
    ran = subprocess.run(
        ["vvp", "-n", str(binary), f"+octophase_params={parameters}", "+settings=model_sweep_settings.txt",
         f"+edges={HELD_EDGES}", "+pulses"],
        cwd=folder, capture_output=True, text=True, check=True,
    )
    if "FATAL" in ran.stdout + ran.stderr:
        raise MeasureError("the model stopped: " + (ran.stdout + ran.stderr).strip().splitlines()[-1])
    return ran.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model_sweep.py", description=__doc__)
    parser.add_argument("parameters", help="parameter file of the model bench's run")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--count", type=int, default=28, help="frequencies from 420 to 960 MHz")
    parser.add_argument("--csv", default="build/model_sweep.csv")
    parser.add_argument("--table", default="build/model_sweep.md")
    args = parser.parse_args(argv)
    try:
        p = model_fit.read_parameters(args.parameters)
        targets = np.linspace(420.0, 960.0, args.count)
        settings = settings_for(p, args.vdd, targets)
        edges = pulse_edges(run_model(os.path.abspath(args.parameters), settings, Path(args.csv).resolve().parent), len(settings))
        rows = []
        for index, (code, vctrl) in enumerate(settings):
            period, rise_after, widths = timing(*edges[index])
            rows.append((1e6 / period, code, vctrl, period, rise_after, widths))
    except (MeasureError, model_bench.BenchError, subprocess.CalledProcessError, OSError) as error:
        print(f"model_sweep.py: error: {error}", file=sys.stderr)
        return 1

    with open(args.csv, "w", newline="", encoding="utf-8") as file:
        writer = csv.writer(file)
        writer.writerow(["freq_mhz", "band", "vctrl_v", "period_ps"] + [f"rise{k}_ps" for k in range(OUTPUTS)]
                        + [f"width{k}_ps" for k in range(OUTPUTS)])
        for mhz, code, vctrl, period, rise_after, widths in rows:
            writer.writerow([f"{mhz:.2f}", code, f"{vctrl:.4f}", f"{period:.2f}"] + [f"{x:.2f}" for x in rise_after]
                            + [f"{x:.2f}" for x in widths])

    lines = [
        f"Pulse spacing and duty of the real-number model from {args.parameters}, written by verify/model_sweep.py.",
        "",
        "| Frequency (MHz) | Band | VCTRL (V) | Worst spacing error (deg) | Worst duty error (%) |",
        "|---|---|---|---|---|",
    ]
    for mhz, code, vctrl, period, rise_after, widths in rows:
        spacing = np.diff(np.append(rise_after, period)) * 360 / period
        duty = np.array(widths) / period * 100
        lines.append(f"| {mhz:.1f} | {code} | {vctrl:.3f} | {np.abs(spacing - 45).max():.2f} "
                     f"| {np.abs(duty - 12.5).max():.2f} |")
    Path(args.table).write_text("\n".join(lines) + "\n", encoding="utf-8")
    print(f"{len(rows)} settings written to {args.csv} and {args.table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
