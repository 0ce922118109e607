"""Ring frequency at each band and control setting of a stepped transient."""

import argparse
import os
import sys

import numpy as np

from edges import MeasureError, crossings, read_waves

SETTLE = 2e-9
PERIODS_NEEDED = 3
BAND_LOW_MHZ = 420.0
BAND_HIGH_MHZ = 960.0
CONTROLS = ["v(vctrl)", "v(band0)", "v(band1)", "v(band2)"]
CONTROL_STEP = 0.02
EDGE_HOLD = 200e-12


def settings(t, control, band_bits, vdd):
    """Intervals of constant band code and control voltage, as (start, end, code, vctrl).

    A new setting starts where a band bit crosses vdd/2 or the control voltage
    moves by more than 20 mV. Its band code is read 200 ps later, once the
    bench's 50 ps edges have passed, and its control voltage is the median
    over the settled part.
    """
    code = sum((bit > vdd / 2).astype(int) << k for k, bit in enumerate(band_bits))
    starts = [0]
    levels = [(int(code[0]), float(control[0]))]
    hold_until = None
    for index in range(1, len(t)):
        if hold_until is not None:
            if t[index] < hold_until:
                continue
            levels[-1] = (int(code[index]), float(control[index]))
            hold_until = None
        reference_code, reference_level = levels[-1]
        if code[index] != reference_code or abs(control[index] - reference_level) > CONTROL_STEP:
            starts.append(index)
            levels.append((int(code[index]), float(control[index])))
            hold_until = t[index] + EDGE_HOLD
    ends = [t[first - 1] for first in starts[1:]] + [t[-1]]
    result = []
    for first, end, (level_code, level) in zip(starts, ends, levels):
        settled = (t >= t[first] + SETTLE) & (t <= end)
        if settled.any():
            level = float(np.median(control[settled]))
        result.append((t[first], end, level_code, level))
    return result


def frequency(rising, start, end):
    """Frequency over the last three whole periods between start + 2 ns and end.

    Returns it with the number of whole periods in that span. The last ones
    are read because the bias is still settling in the first ones after a
    step (benches/steps.spice holds each setting until its last three agree).
    """
    inside = rising[(rising >= start + SETTLE) & (rising <= end)]
    periods = len(inside) - 1
    if periods < PERIODS_NEEDED:
        raise MeasureError(
            f"setting from {start * 1e9:.2f} to {end * 1e9:.2f} ns holds {max(periods, 0)} "
            f"settled periods, {PERIODS_NEEDED} needed"
        )
    last = inside[-(PERIODS_NEEDED + 1):]
    return PERIODS_NEEDED / (last[-1] - last[0]), periods


def step_frequencies(t, output, control, band_bits, vdd):
    """(code, vctrl, MHz, periods) for each setting of the record."""
    rising, _ = crossings(t, output, vdd / 2)
    measured = []
    for start, end, code, vctrl in settings(t, control, band_bits, vdd):
        hertz, periods = frequency(rising, start, end)
        measured.append((code, vctrl, hertz / 1e6, periods))
    return measured


def covered_pct(ranges):
    """Share of 420 to 960 MHz inside the union of the (low, high) MHz ranges."""
    clipped = sorted(
        (max(low, BAND_LOW_MHZ), min(high, BAND_HIGH_MHZ))
        for low, high in ranges
        if high > BAND_LOW_MHZ and low < BAND_HIGH_MHZ
    )
    covered = 0.0
    reach = BAND_LOW_MHZ
    for low, high in clipped:
        if high > reach:
            covered += high - max(low, reach)
            reach = high
    return 100.0 * covered / (BAND_HIGH_MHZ - BAND_LOW_MHZ)


def monotonic(steps):
    """1 when frequency rises at every control step taken in rising order."""
    ordered = sorted(steps, key=lambda step: step[0])
    return int(all(b[1] > a[1] for a, b in zip(ordered, ordered[1:])))


# Command line

def _tune(measured):
    ends = {}
    for code, vctrl, mhz, _ in measured:
        ends.setdefault(code, []).append((vctrl, mhz))
    if sorted(ends) != list(range(8)) or any(len(pair) != 2 for pair in ends.values()):
        found = {code: len(pair) for code, pair in sorted(ends.items())}
        raise MeasureError(f"need two control settings in each of bands 0 to 7, found {found}")
    lines = []
    ranges = []
    for code in range(8):
        (_, low), (_, high) = sorted(ends[code])
        lines += [f"f_low_b{code}_mhz = {low:.2f}", f"f_high_b{code}_mhz = {high:.2f}"]
        ranges.append((min(low, high), max(low, high)))
    lines.append(f"periods_min = {min(step[3] for step in measured)}")
    lines.append(f"covered_pct = {covered_pct(ranges):.3f}")
    return lines


def _kvco(measured):
    codes = {step[0] for step in measured}
    if len(codes) != 1 or len(measured) < 2:
        raise MeasureError(f"need at least two control settings in one band, found codes {sorted(codes)}")
    lines = []
    for number, (_, vctrl, mhz, _) in enumerate(measured):
        lines += [f"vctrl_{number} = {vctrl:.4f}", f"f_{number}_mhz = {mhz:.2f}"]
    steps = [(vctrl, mhz) for _, vctrl, mhz, _ in measured]
    (v_low, f_low), (v_high, f_high) = min(steps), max(steps)
    lines.append(f"kvco_mhz_per_v = {(f_high - f_low) / (v_high - v_low):.1f}")
    lines.append(f"periods_min = {min(step[3] for step in measured)}")
    lines.append(f"monotonic = {monotonic(steps)}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tuning.py", description=__doc__)
    parser.add_argument("bench", choices=["tune", "kvco"])
    parser.add_argument("file")
    parser.add_argument("--vdd", type=float, help="supply in V, default SIGNOFF_VDD")
    parser.add_argument("--signal", default="v(p0)", help="column whose rising edges are counted")
    args = parser.parse_args(argv)
    try:
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("tuning.py: error: no supply given (--vdd or SIGNOFF_VDD)", file=sys.stderr)
        return 1
    path = args.file
    if not os.path.isfile(path) and os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], path)
    try:
        t, (output, *controls) = read_waves(path, [args.signal] + CONTROLS)
        measured = step_frequencies(t, output, controls[0], controls[1:], vdd)
        lines = _tune(measured) if args.bench == "tune" else _kvco(measured)
    except MeasureError as error:
        print(f"tuning.py: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
