"""Edge timing of the eight LO pulse outputs from ngspice wrdata records."""

import argparse
import os
import sys
from dataclasses import dataclass

import numpy as np

import budget

OUTPUTS = 8
IDEAL_SPACING_DEG = 360.0 / OUTPUTS
IDEAL_DUTY_PCT = 100.0 / OUTPUTS
PERIOD_TOLERANCE = 0.25
ORDER_PERIOD_RATIO = 2.0
ORDERED_EDGES_NEEDED = 3 * OUTPUTS
HIGH_POINTS = 201


class MeasureError(Exception):
    """An input from which a figure cannot be measured."""


class TooFewPairsError(MeasureError):
    """No two adjacent outputs pulse in order, so no spacing exists."""

    def __init__(self, message, outputs_ok):
        super().__init__(message)
        self.outputs_ok = outputs_ok


@dataclass(frozen=True)
class PulseFigures:
    outputs_ok: int
    spacing_err_deg: float
    spacing_worst_pair: int
    duty_err_pct: float
    period: float
    window: tuple[float, float]


# Crossings

def _crossing_indices(v, level):
    above = np.asarray(v) > level
    step = np.diff(above.astype(np.int8))
    return np.flatnonzero(step == 1), np.flatnonzero(step == -1)


def _interpolate(t, v, level, index):
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def crossings(t, v, level):
    """Rising and falling times where v passes level, interpolated linearly."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError("t and v must be one-dimensional and of equal length")
    up, down = _crossing_indices(v, level)
    return _interpolate(t, v, level, up), _interpolate(t, v, level, down)


def edges_from_waves(t, waves, level):
    return [crossings(t, v, level) for v in waves]


# Edge sets

def _edge_arrays(edges):
    if len(edges) != OUTPUTS:
        raise ValueError(f"expected the edges of {OUTPUTS} outputs, got {len(edges)}")
    rising, falling = [], []
    for rise, fall in edges:
        rise = np.sort(np.asarray(rise, dtype=float))
        fall = np.sort(np.asarray(fall, dtype=float))
        if not (np.isfinite(rise).all() and np.isfinite(fall).all()):
            raise ValueError("edge times must be finite")
        rising.append(rise)
        falling.append(fall)
    return rising, falling


def _record_cut(rising, falling):
    # A pulse still high when the record ends has no fall, so the period
    # holding it is not full and is left out with all after it.
    open_rises = [
        rise[-1]
        for rise, fall in zip(rising, falling)
        if len(rise) and (not len(fall) or fall[-1] < rise[-1])
    ]
    return min(open_rises, default=np.inf)


@dataclass(frozen=True)
class PulseErrors:
    """Signed errors of one record, each the mean over the measured periods.

    spacing_deg[k] is the spacing from Pk to Pk+1 (P7 to the next P0) less
    45 degrees, duty_pct[k] the duty of Pk less 12.5 %. Pairs and outputs
    that are not ok hold NaN.
    """

    outputs_ok: int
    spacing_deg: np.ndarray
    duty_pct: np.ndarray
    period: float
    window: tuple[float, float]


@dataclass(frozen=True)
class _PulseTable:
    rise: np.ndarray
    fall: np.ndarray
    ok: np.ndarray
    bounds: np.ndarray
    period: float

    @property
    def outputs_ok(self):
        return int(np.count_nonzero(self.ok))

    @property
    def window(self):
        return (float(self.bounds[0]), float(self.bounds[-1]))


def _pulse_table(edges, periods):
    """One pulse of each output in each of the last full periods of P0."""
    if periods < 1:
        raise ValueError("periods must be at least 1")
    rising, falling = _edge_arrays(edges)

    # Period from P0
    starts = rising[0]
    if len(starts) < 2:
        raise MeasureError(f"P0 gives no period: {len(starts)} rising edge(s)")
    full = int(np.count_nonzero(starts[1:] <= _record_cut(rising, falling)))
    if full < periods:
        raise MeasureError(
            f"too few periods: {full} full period(s) of P0 in the record, {periods} needed"
        )
    bounds = starts[full - periods:full + 1]
    period = (bounds[-1] - bounds[0]) / periods

    # One pulse per period
    rise = np.full((OUTPUTS, periods), np.nan)
    fall = np.full((OUTPUTS, periods), np.nan)
    present = np.zeros((OUTPUTS, periods), dtype=bool)
    ok = np.zeros(OUTPUTS, dtype=bool)
    for k in range(OUTPUTS):
        first = np.searchsorted(rising[k], bounds, side="left")
        present[k] = np.diff(first) == 1
        index = first[:-1][present[k]]
        after = np.searchsorted(falling[k], rising[k][index], side="right")
        has_fall = after < len(falling[k])
        next_rise = np.append(rising[k], np.inf)[index + 1]
        matched = np.full(index.shape, np.nan)
        matched[has_fall] = falling[k][after[has_fall]]
        rise[k, present[k]] = rising[k][index]
        fall[k, present[k]] = matched
        ok[k] = present[k].all() and (has_fall & (matched < next_rise)).all()
    # P0 marks the periods itself, so it is judged by how even they are.
    ok[0] &= bool(np.all(np.abs(np.diff(bounds) - period) <= PERIOD_TOLERANCE * period))

    # Cyclic order
    # A neighbour that does not pulse in a period is passed over, and the
    # next output that does is compared instead, so that one dead output
    # does not also fail the two beside it.
    for j in range(periods):
        listed = np.flatnonzero(present[:, j])
        early = np.diff(rise[listed, j]) <= 0
        ok[listed[:-1][early]] = False
        ok[listed[1:][early]] = False
    return _PulseTable(rise, fall, ok, bounds, float(period))


def _signed_errors(table):
    """Spacing (deg) and duty (%) errors per output and period, and the measured pairs."""
    pairs = table.ok & np.roll(table.ok, -1)
    if not pairs.any():
        raise TooFewPairsError(
            f"no two adjacent outputs pulse in order ({table.outputs_ok} of {OUTPUTS} ok), "
            "so no spacing can be measured",
            table.outputs_ok,
        )
    following = np.vstack([table.rise[1:], table.bounds[1:]])
    spacing = 360.0 * (following - table.rise) / table.period - IDEAL_SPACING_DEG
    duty = 100.0 * (table.fall - table.rise) / table.period - IDEAL_DUTY_PCT
    return spacing, duty, pairs


def pulse_errors(edges, periods=8):
    """Signed spacing and duty errors per pair and output over the last full periods of P0.

    edges holds, per output P0..P7, its rising times and its falling times.
    """
    table = _pulse_table(edges, periods)
    spacing, duty, pairs = _signed_errors(table)
    spacing[~pairs] = np.nan
    duty[~table.ok] = np.nan
    return PulseErrors(
        outputs_ok=table.outputs_ok,
        spacing_deg=spacing.mean(axis=1),
        duty_pct=duty.mean(axis=1),
        period=table.period,
        window=table.window,
    )


def pulse_timing(edges, periods=8):
    """Mean rise of each output after P0's, mean width and the period, over the last full periods of P0.

    Every output must be ok, or MeasureError is raised.
    """
    table = _pulse_table(edges, periods)
    if table.outputs_ok < OUTPUTS:
        raise MeasureError(f"pulse timing needs all {OUTPUTS} outputs ok, {table.outputs_ok} are")
    rises = (table.rise - table.bounds[:-1]).mean(axis=1)
    widths = (table.fall - table.rise).mean(axis=1)
    return rises, widths, table.period


def spacing_sigma(errors):
    """RMS of the measured per-pair spacing errors, in degrees."""
    measured = errors.spacing_deg[np.isfinite(errors.spacing_deg)]
    return float(np.sqrt(np.mean(measured**2)))


def pulse_figures(edges, periods=8):
    """Worst phase spacing and duty error over the last full periods of P0.

    edges holds, per output P0..P7, its rising times and its falling times.
    """
    table = _pulse_table(edges, periods)
    spacing, duty, pairs = _signed_errors(table)
    spacing_err = np.abs(spacing[pairs])
    row, _ = np.unravel_index(np.argmax(spacing_err), spacing_err.shape)
    duty_err = np.abs(duty[table.ok])
    return PulseFigures(
        outputs_ok=table.outputs_ok,
        spacing_err_deg=float(spacing_err.max()),
        spacing_worst_pair=int(np.flatnonzero(pairs)[row]),
        duty_err_pct=float(duty_err.max()),
        period=table.period,
        window=table.window,
    )


def _continues(times, labels, index, period):
    """Edge index leads on in order: the next label, and no period halved or doubled.

    Each output's period is held against its next period (or the reference
    at the end of the record) within a factor of two. A ring still speeding
    up while its bias settles counts as in order, a double or lost pulse
    does not.
    """
    if labels[index + 1] != (labels[index] + 1) % OUTPUTS:
        return False
    after = index + OUTPUTS
    if after >= len(times):
        return True
    following = period
    if after + OUTPUTS < len(times):
        following = times[after + OUTPUTS] - times[after]
    ratio = (times[after] - times[index]) / following
    return 1 / ORDER_PERIOD_RATIO <= ratio <= ORDER_PERIOD_RATIO


def order_time(edges, t_enable):
    """Time in ns from t_enable to the rising edge from which the ring runs in order.

    At least 24 ordered rising edges must follow that edge before the record
    ends, or the order is undecided and MeasureError is raised.
    """
    rising, _ = _edge_arrays(edges)
    times = np.concatenate(rising)
    labels = np.concatenate([np.full(len(rise), k) for k, rise in enumerate(rising)])
    sequence = np.lexsort((labels, times))
    times = times[sequence]
    labels = labels[sequence]
    undecided = "order undecided, the ring is not shown in order by the end of the run"
    if len(times) <= ORDERED_EDGES_NEEDED:
        raise MeasureError(f"{undecided}: only {len(times)} rising edges in the record")

    # Walk back from the end
    # The reference period is taken over the last three cycles, which must
    # be in order anyway for the result to be decided.
    period = (times[-1] - times[-1 - ORDERED_EDGES_NEEDED]) / 3
    start = len(times) - 1
    while start > 0 and _continues(times, labels, start - 1, period):
        start -= 1
    ordered = len(times) - 1 - start
    if ordered < ORDERED_EDGES_NEEDED:
        raise MeasureError(
            f"{undecided}: {ordered} ordered rising edges follow the last disorder, "
            f"{ORDERED_EDGES_NEEDED} needed"
        )
    return float((times[start] - t_enable) * 1e9)


# Pulse high level

def _held_level(t, v, rise, fall):
    # Median by time over the middle half of the pulse, so that the end of a
    # slow rise and the gate kick of the last buffer stage before the fall
    # are left out as long as each fills less than half of that span.
    grid = np.linspace(rise + 0.25 * (fall - rise), fall - 0.25 * (fall - rise), HIGH_POINTS)
    return float(np.median(np.interp(grid, t, v)))


def high_pct(t, waves, vdd, window):
    """Lowest held level of the pulses rising in window, as a percentage of vdd."""
    t = np.asarray(t, dtype=float)
    start, stop = window
    level = vdd / 2
    held = []
    for v in waves:
        v = np.asarray(v, dtype=float)
        up, down = _crossing_indices(v, level)
        rise = _interpolate(t, v, level, up)
        fall = _interpolate(t, v, level, down)
        chosen = (rise >= start) & (rise < stop)
        ends = np.searchsorted(down, up[chosen], side="right")
        held += [
            _held_level(t, v, begin, fall[e])
            for begin, e in zip(rise[chosen], ends)
            if e < len(down)
        ]
    if not held:
        raise MeasureError("no complete pulse in the window, so no high level")
    return float(100.0 * min(held) / vdd)


# Waveform files

def read_waves(path, names=None):
    """Time and the named voltages (default P0..P7) from an ngspice wrdata file."""
    try:
        with open(path, encoding="utf-8") as file:
            lines = file.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise MeasureError(f"{path}: empty file")

    # Columns by name
    header = [name.lower() for name in numbered[0][1]]
    wanted = names if names is not None else [f"v(p{k})" for k in range(OUTPUTS)]
    columns = []
    for name in ["time"] + [name.lower() for name in wanted]:
        found = header.count(name)
        if found != 1:
            state = "missing" if found == 0 else f"named {found} times"
            raise MeasureError(f"{path}: column {name} {state} in the header")
        columns.append(header.index(name))

    # Rows
    rows = numbered[1:]
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")
    data = np.empty((len(rows), len(header)))
    for row, (number, fields) in enumerate(rows):
        if len(fields) != len(header):
            raise MeasureError(
                f"{path}: line {number} has {len(fields)} values, the header names {len(header)}"
            )
        values = []
        for field in fields:
            try:
                values.append(float(field))
            except ValueError:
                raise MeasureError(f"{path}: line {number}: non-numeric value {field!r}") from None
        data[row] = values
    if not np.isfinite(data).all():
        row, column = np.argwhere(~np.isfinite(data))[0]
        number, fields = rows[row]
        raise MeasureError(f"{path}: line {number}: non-finite value {fields[column]!r}")

    t = data[:, columns[0]]
    backwards = np.flatnonzero(np.diff(t) < 0)
    if backwards.size:
        raise MeasureError(f"{path}: time goes backwards at line {rows[backwards[0] + 1][0]}")
    return t, [data[:, column] for column in columns[1:]]


# Command line

class _Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"{self.prog}: error: {message}\n")


def _count(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"must be at least 1, got {value}")
    return value


def _locate(name):
    if os.path.isfile(name):
        return name
    directory = os.environ.get("SIGNOFF_DIR")
    if directory:
        inside = os.path.join(directory, name)
        if os.path.isfile(inside):
            return inside
        raise MeasureError(f"file not found: {name} (nor in SIGNOFF_DIR {directory})")
    raise MeasureError(f"file not found: {name}")


def _supply(option):
    if option is None:
        text = os.environ.get("SIGNOFF_VDD")
        if not text:
            raise MeasureError("no supply voltage: give --vdd or set SIGNOFF_VDD")
        try:
            option = float(text)
        except ValueError:
            raise MeasureError(f"SIGNOFF_VDD is not a number: {text!r}") from None
    if not (np.isfinite(option) and option > 0):
        raise MeasureError(f"supply voltage must be positive, got {option}")
    return option


def _pulse(args):
    path = _locate(args.file)
    vdd = _supply(args.vdd)
    t, waves = read_waves(path)
    edges = edges_from_waves(t, waves, vdd / 2)
    figures = pulse_figures(edges, args.periods)
    errors = pulse_errors(edges, args.periods)
    high = high_pct(t, waves, vdd, figures.window)
    lines = [
        f"outputs_ok = {figures.outputs_ok}",
        f"spacing_err_deg = {figures.spacing_err_deg:.4f}",
        f"duty_err_pct = {figures.duty_err_pct:.4f}",
        f"high_pct = {high:.3f}",
        f"period_ps = {figures.period * 1e12:.3f}",
        f"spacing_worst_pair = {figures.spacing_worst_pair}",
        f"spacing_sigma_deg = {spacing_sigma(errors):.4f}",
    ]

    # Harmonic rejection
    # The mixer needs all eight pulses, so with fewer the two figures are left
    # out with a note and the exit status stays as it was.
    if figures.outputs_ok < OUTPUTS:
        print(f"edges.py: note: no hr3_db or hr5_db, {figures.outputs_ok} of {OUTPUTS} outputs ok",
              file=sys.stderr)
        return lines
    try:
        rejection = budget.rejection(*pulse_timing(edges, args.periods))
    except budget.BudgetError as error:
        raise MeasureError(f"harmonic rejection: {error}") from None
    return lines + [f"hr3_db = {rejection.hr3_db:.3f}", f"hr5_db = {rejection.hr5_db:.3f}"]


def _order(args):
    if not np.isfinite(args.t_enable):
        raise MeasureError(f"--t-enable must be finite, got {args.t_enable}")
    vdd = _supply(args.vdd)
    lines = []
    worst = None
    for name in args.files:
        t, waves = read_waves(_locate(name))
        delay = order_time(edges_from_waves(t, waves, vdd / 2), args.t_enable)
        worst = delay if worst is None else max(worst, delay)
        if len(args.files) > 1:
            stem = os.path.splitext(os.path.basename(name))[0]
            lines.append(f"t_order_{stem}_ns = {delay:.4f}")
    return lines + [f"t_order_ns = {worst:.4f}"]


def _parser():
    parser = _Parser(prog="edges.py", description="Edge timing of the LO pulse outputs P0..P7.")
    commands = parser.add_subparsers(dest="command", required=True)

    pulse = commands.add_parser("pulse", help="phase spacing, duty and high level")
    pulse.add_argument("file")
    pulse.add_argument("--vdd", type=float, help="supply in V, default SIGNOFF_VDD")
    pulse.add_argument("--periods", type=_count, default=8, help="periods measured at the end")
    pulse.set_defaults(run=_pulse)

    order = commands.add_parser("order", help="time from enable to the ring in order")
    order.add_argument("files", nargs="+", help="one record for each start, the worst is t_order_ns")
    order.add_argument("--vdd", type=float, help="supply in V, default SIGNOFF_VDD")
    order.add_argument("--t-enable", type=float, default=0.0, help="enable time in s")
    order.set_defaults(run=_order)
    return parser


def main(argv=None):
    args = _parser().parse_args(argv)
    try:
        lines = args.run(args)
    except TooFewPairsError as error:
        print(f"outputs_ok = {error.outputs_ok}")
        print(f"edges.py: error: {error}", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"edges.py: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
