"""Third- and fifth-harmonic rejection of the eight-path mixer from pulse timing."""

import argparse
import csv
import math
import sys
from dataclasses import dataclass

import numpy as np

OUTPUTS = 8

# Path weights of output 0
WEIGHTS = np.array([1.0, math.sqrt(2), 1.0, 0.0, -1.0, -math.sqrt(2), -1.0, 0.0])
HARMONICS = (3, 5)
SETTING_COLUMNS = ["freq_mhz", "band", "vctrl_v", "period_ps"]
RISE_COLUMNS = [f"rise{k}_ps" for k in range(OUTPUTS)]
WIDTH_COLUMNS = [f"width{k}_ps" for k in range(OUTPUTS)]
COLUMNS = SETTING_COLUMNS + RISE_COLUMNS + WIDTH_COLUMNS


class BudgetError(ValueError):
    """Pulse timing from which no rejection can be computed."""


@dataclass(frozen=True)
class Rejection:
    """Worst rejection in dB, and the rejection of each output m.

    Output m weights pulse k with WEIGHTS[(k - m) % 8], so outputs 0 and 2
    are the in-phase and quadrature outputs and 4 and 6 their inverses.
    """

    hr3_db: float
    hr5_db: float
    hr3_per_output: np.ndarray
    hr5_per_output: np.ndarray


# Checks

def _numbers(values, name, count):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise BudgetError(f"{name}: not a list of numbers: {values!r}") from None
    if array.shape != (count,):
        raise BudgetError(f"{name}: expected {count} values, got shape {array.shape}")
    if not np.isfinite(array).all():
        raise BudgetError(f"{name}: non-finite value in {array.tolist()}")
    return array


def checked(rises, widths, period):
    """The timing as float arrays, or BudgetError if it is not one period of eight pulses."""
    try:
        period = float(period)
    except (TypeError, ValueError):
        raise BudgetError(f"period: not a number: {period!r}") from None
    if not (math.isfinite(period) and period > 0):
        raise BudgetError(f"period must be positive and finite, got {period}")
    rises = _numbers(rises, "rises", OUTPUTS)
    widths = _numbers(widths, "widths", OUTPUTS)

    outside = np.flatnonzero((widths <= 0) | (widths >= period))
    if outside.size:
        k = outside[0]
        raise BudgetError(f"width of pulse {k} is {widths[k]:g}, outside (0, {period:g})")

    # Rises in order within one period
    offsets = rises - rises[0]
    if not (np.all(np.diff(offsets) > 0) and offsets[-1] < period):
        raise BudgetError(
            f"rises are not in order within one period of {period:g}: {rises.tolist()}"
        )
    return rises, widths, period


# Fourier coefficients

def coefficients(rises, widths, period, harmonic):
    """Complex Fourier coefficient of each pulse at harmonic n, sign exp(-j n w t).

    A pulse is taken as a rectangle of unit height from its rising to its
    falling 50 % crossing, so the switch counts as fully on between the two
    and the shape of its edges is left out.
    """
    n = harmonic
    centres = rises + widths / 2
    return np.sin(n * np.pi * widths / period) / (n * np.pi) * np.exp(-2j * np.pi * n * centres / period)


def output_weights(weights=WEIGHTS):
    """Row m holds the weight of each pulse in output m."""
    weights = _numbers(weights, "weights", OUTPUTS)
    return np.array([np.roll(weights, m) for m in range(OUTPUTS)])


def rejection(rises, widths, period, weights=WEIGHTS):
    """Worst third- and fifth-harmonic rejection over the eight outputs."""
    rises, widths, period = checked(rises, widths, period)
    mix = output_weights(weights)
    fundamental = np.abs(mix @ coefficients(rises, widths, period, 1))

    # An exact cancellation reads as infinite rejection.
    per_output = []
    for n in HARMONICS:
        leak = np.abs(mix @ coefficients(rises, widths, period, n))
        with np.errstate(divide="ignore"):
            per_output.append(20 * np.log10(fundamental / leak))
    hr3, hr5 = per_output
    return Rejection(float(hr3.min()), float(hr5.min()), hr3, hr5)


# Sweep tables

def read_table(path):
    """Rows of a sweep table as dicts of floats, with their line numbers."""
    try:
        with open(path, newline="", encoding="utf-8") as file:
            reader = csv.reader(file)
            header = next(reader, None)
            lines = [(reader.line_num, fields) for fields in reader if fields]
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise BudgetError(f"cannot read {path}: {error}") from None
    if not header:
        raise BudgetError(f"{path}: empty file")

    # Columns by name
    header = [name.strip() for name in header]
    for name in COLUMNS:
        found = header.count(name)
        if found != 1:
            state = "missing" if found == 0 else f"named {found} times"
            raise BudgetError(f"{path}: column {name} {state} in the header")
    if not lines:
        raise BudgetError(f"{path}: no data rows")

    rows = []
    for number, fields in lines:
        if len(fields) != len(header):
            raise BudgetError(
                f"{path}: line {number} has {len(fields)} fields, the header names {len(header)}"
            )
        row = {}
        for name, field in zip(header, fields):
            if name not in COLUMNS:
                continue
            if not field.strip():
                raise BudgetError(f"{path}: line {number}: {name} is empty")
            try:
                value = float(field)
            except ValueError:
                raise BudgetError(f"{path}: line {number}: {name} is not a number: {field!r}") from None
            if not math.isfinite(value):
                raise BudgetError(f"{path}: line {number}: {name} is not finite: {field!r}")
            row[name] = value
        if row["rise0_ps"] != 0:
            raise BudgetError(f"{path}: line {number}: rise0_ps must be 0, got {row['rise0_ps']:g}")
        rows.append((number, row))
    return rows


def table_rejection(path):
    """(row, Rejection) for each row of a sweep table."""
    result = []
    for number, row in read_table(path):
        try:
            found = rejection(
                [row[name] for name in RISE_COLUMNS],
                [row[name] for name in WIDTH_COLUMNS],
                row["period_ps"],
            )
        except BudgetError as error:
            raise BudgetError(f"{path}: line {number}: {error}") from None
        result.append((row, found))
    return result


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="budget.py", description=__doc__.splitlines()[0])
    parser.add_argument("table", help="CSV with the columns " + ",".join(COLUMNS[:5]) + ",...")
    args = parser.parse_args(argv)
    try:
        results = table_rejection(args.table)
    except BudgetError as error:
        print(f"budget.py: error: {error}", file=sys.stderr)
        return 1
    print("freq_mhz,band,vctrl_v,hr3_db,hr5_db")
    for row, found in results:
        print(f"{row['freq_mhz']:g},{row['band']:g},{row['vctrl_v']:g},{found.hr3_db:.3f},{found.hr5_db:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
