"""Per-corner parameters of the real-number model, fitted to block simulations."""

import itertools
import math

import numpy as np

from edges import MeasureError, crossings

CODES = 8
OUTPUTS = 8
FIT_ITERATIONS = 300
START_ITERATIONS = 60
PMOS_THRESHOLD_STARTS = [-0.1, 0.1]
NMOS_THRESHOLD_STARTS = [0.17, 0.25, 0.33]
ORDER_GRID = np.linspace(0.5, 4.0, 351)

# Bias parameters in the order of the fit vector, band_gain_0 being 1 by definition
LEG_NAMES = [
    "floor_ua",
    "pmos_threshold_v", "pmos_slope_ua_per_v", "pmos_max_ua", "pmos_knee_v",
    "nmos_threshold_v", "nmos_slope_ua_per_v", "nmos_max_ua", "nmos_knee_v",
    "residual_threshold_v", "residual_slope_ua_per_v", "residual_knee_v",
]
GAIN_NAMES = [f"band_gain_{code}" for code in range(1, CODES)] + ["gain_slope_per_ua"]
BIAS_NAMES = LEG_NAMES + GAIN_NAMES
RING_NAMES = ["ring_fullon_mhz", "ring_k_mhz_per_ua", "ring_order"]
PULSE_NAMES = (
    ["pulse_delay_ps", "pulse_period_ps", "start_delay_ps"]
    + [f"rise_offset_ps_{k}" for k in range(OUTPUTS)]
    + [f"width_ps_{k}" for k in range(OUTPUTS)]
)
RANGE_NAMES = ["vctrl_min_v", "vctrl_max_v"]
PARAMETER_NAMES = RANGE_NAMES + BIAS_NAMES + RING_NAMES + PULSE_NAMES


# Control current

def soft_ramp(x, knee):
    """max(x, 0) with its corner rounded over about knee, as the model computes it."""
    x = np.asarray(x, dtype=float)
    knee = max(abs(float(knee)), 1e-9)
    scaled = np.clip(x / knee, -40.0, 40.0)
    return np.where(x / knee > 40.0, x, knee * np.log1p(np.exp(scaled)))


def clipped_leg(v, threshold, slope, maximum, knee):
    drive = slope * (np.asarray(v, dtype=float) - threshold)
    rounding = slope * knee
    return soft_ramp(drive, rounding) - soft_ramp(drive - maximum, rounding)


def control_sum(v, p):
    """Floor plus the PMOS, NMOS and residual legs, in uA, before the band gain."""
    residual_drive = p["residual_slope_ua_per_v"] * (np.asarray(v, dtype=float) - p["residual_threshold_v"])
    return (
        p["floor_ua"]
        + clipped_leg(v, p["pmos_threshold_v"], p["pmos_slope_ua_per_v"], p["pmos_max_ua"], p["pmos_knee_v"])
        + clipped_leg(v, p["nmos_threshold_v"], p["nmos_slope_ua_per_v"], p["nmos_max_ua"], p["nmos_knee_v"])
        + soft_ramp(residual_drive, p["residual_slope_ua_per_v"] * p["residual_knee_v"])
    )


def band_gain(code, p):
    return 1.0 if code == 0 else p[f"band_gain_{code}"]


def control_current(v, code, p):
    """Starving current in uA of one main footer at band code and VCTRL v."""
    mirrored = band_gain(code, p) * control_sum(v, p)
    return mirrored * (1.0 + p["gain_slope_per_ua"] * mirrored)


def ring_frequency(current_ua, p):
    """Ring frequency in MHz from the series law of order n."""
    order = p["ring_order"]
    drive = p["ring_k_mhz_per_ua"] * np.asarray(current_ua, dtype=float)
    return (p["ring_fullon_mhz"] ** -order + drive ** -order) ** (-1.0 / order)


def model_frequency(v, code, p):
    return ring_frequency(control_current(v, code, p), p)


# Bias fit

def _bias_starts(sweeps, vdd):
    """Starting points from the band 0 sweep, over a grid of the two leg thresholds."""
    v, current = sweeps[0]
    rise = current[-1] - current[0]
    base = {
        "floor_ua": current[0],
        "pmos_slope_ua_per_v": 0.4 * rise / (0.6 * vdd), "pmos_max_ua": 0.4 * rise, "pmos_knee_v": 0.05,
        "nmos_slope_ua_per_v": 0.4 * rise / 0.25, "nmos_max_ua": 0.4 * rise, "nmos_knee_v": 0.05,
        "residual_threshold_v": 0.5 * vdd, "residual_slope_ua_per_v": 0.2 * rise / (0.5 * vdd),
        "residual_knee_v": 0.05, "gain_slope_per_ua": 0.0,
    }
    for code in range(1, CODES):
        base[f"band_gain_{code}"] = float(np.median(sweeps[code][1] / current))
    for pmos, nmos in itertools.product(PMOS_THRESHOLD_STARTS, NMOS_THRESHOLD_STARTS):
        yield dict(base, pmos_threshold_v=pmos, nmos_threshold_v=nmos * vdd)


def _bias_residuals(vector, sweeps):
    p = dict(zip(BIAS_NAMES, vector))
    return np.concatenate([control_current(v, code, p) / i - 1.0 for code, (v, i) in sweeps.items()])


def _least_squares(function, start, iterations):
    """Levenberg-Marquardt on a residual vector, with a forward-difference Jacobian."""
    x = np.array(start, dtype=float)
    r = function(x)
    cost = float(r @ r)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((r.size, x.size))
        for column in range(x.size):
            step = 1e-6 * max(abs(x[column]), 1e-3)
            shifted = x.copy()
            shifted[column] += step
            jacobian[:, column] = (function(shifted) - r) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        improved = False
        converged = False
        for _ in range(20):
            try:
                delta = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            except np.linalg.LinAlgError:
                damping *= 10
                continue
            trial = x + delta
            trial_r = function(trial)
            trial_cost = float(trial_r @ trial_r)
            if np.isfinite(trial_cost) and trial_cost < cost:
                converged = cost - trial_cost < 1e-12 * max(cost, 1e-30)
                x, r, cost = trial, trial_r, trial_cost
                damping = max(damping / 3, 1e-12)
                improved = True
                break
            damping *= 10
        if not improved or converged:
            break
    return x, cost


def fit_bias(sweeps, vdd):
    """Bias parameters from {code: (vctrl, current_ua)} sweeps of every band code."""
    if sorted(sweeps) != list(range(CODES)):
        raise MeasureError(f"need the sweeps of band codes 0 to 7, found {sorted(sweeps)}")
    for code, (v, i) in sweeps.items():
        v = np.asarray(v, dtype=float)
        i = np.asarray(i, dtype=float)
        if v.ndim != 1 or v.shape != i.shape or v.size < 20:
            raise MeasureError(f"band code {code}: need at least 20 points of VCTRL and current")
        if not (np.isfinite(v).all() and np.isfinite(i).all()) or (i <= 0).any():
            raise MeasureError(f"band code {code}: currents must be finite and positive")
        if (np.diff(v) <= 0).any():
            raise MeasureError(f"band code {code}: VCTRL must rise along the sweep")
        sweeps[code] = (v, i)
    residuals = lambda x: _bias_residuals(x, sweeps)  # noqa: E731
    tried = [_least_squares(residuals, [start[name] for name in BIAS_NAMES], START_ITERATIONS)
             for start in _bias_starts(sweeps, vdd)]
    vector, _ = _least_squares(residuals, min(tried, key=lambda pair: pair[1])[0], FIT_ITERATIONS)
    p = dict(zip(BIAS_NAMES, (float(x) for x in vector)))
    for name in ("pmos_knee_v", "nmos_knee_v", "residual_knee_v"):
        p[name] = abs(p[name])
    p["vctrl_min_v"] = float(min(v[0] for v, _ in sweeps.values()))
    p["vctrl_max_v"] = float(max(v[-1] for v, _ in sweeps.values()))
    errors = _bias_residuals([p[name] for name in BIAS_NAMES], sweeps)
    return p, float(100 * np.abs(errors).max())


# Ring fit

def fit_ring(currents_ua, frequencies_mhz):
    """Full-on frequency F, slope k and order n of 1/f^n = 1/F^n + 1/(k I)^n.

    For each order on a grid the law is linear in 1/F^n and 1/k^n; the order
    with the smallest worst relative error wins.
    """
    current = np.asarray(currents_ua, dtype=float)
    frequency = np.asarray(frequencies_mhz, dtype=float)
    if current.shape != frequency.shape or current.ndim != 1 or current.size < 4:
        raise MeasureError("need at least four ring points, each with a current and a frequency")
    if not (np.isfinite(current).all() and np.isfinite(frequency).all()) or (current <= 0).any() or (frequency <= 0).any():
        raise MeasureError("ring points must be finite and positive")
    if np.unique(np.round(current, 6)).size < 3:
        raise MeasureError("ring points need at least three distinct currents")
    best = None
    for order in ORDER_GRID:
        design = np.vstack([np.ones_like(current), current ** -order]).T
        (inverse_f, inverse_k), *_ = np.linalg.lstsq(design, frequency ** -order, rcond=None)
        if inverse_f <= 0 or inverse_k <= 0:
            continue
        p = {
            "ring_fullon_mhz": float(inverse_f ** (-1 / order)),
            "ring_k_mhz_per_ua": float(inverse_k ** (-1 / order)),
            "ring_order": float(order),
        }
        worst = float(np.abs(ring_frequency(current, p) / frequency - 1).max())
        if best is None or worst < best[0]:
            best = (worst, p)
    if best is None:
        raise MeasureError("no order of the series law gives a positive F and k")
    return best[1], 100 * best[0]


# Pulse figures

def pulse_figures(t, pulses, ck, vdd, periods=4):
    """Per-output rise offsets and widths, and P0's delay behind CK falling.

    Takes the last whole periods of P0. rise_offset_ps_k is Pk's rise after
    P0's, less k eighths of the period; width_ps_k its high time. All in ps.
    """
    if len(pulses) != OUTPUTS:
        raise MeasureError(f"need {OUTPUTS} pulse outputs, got {len(pulses)}")
    level = vdd / 2
    edges = [crossings(t, v, level) for v in pulses]
    rise0 = edges[0][0]
    if rise0.size < periods + 1:
        raise MeasureError(f"P0 rises {rise0.size} times, {periods + 1} needed")
    window = rise0[-(periods + 1):]
    period = float(np.diff(window).mean())
    if np.abs(np.diff(window) / period - 1).max() > 0.01:
        raise MeasureError("P0's last periods differ by more than 1 %, the ring has not settled")
    starts = window[:-1]
    offsets, widths = [], []
    for k, (rise, fall) in enumerate(edges):
        rise_k, width_k = [], []
        for start in starts:
            after = rise[(rise >= start - period / 16) & (rise < start + period - period / 16)]
            if after.size != 1:
                raise MeasureError(f"P{k} rises {after.size} times in the period from {start * 1e9:.3f} ns")
            falls = fall[fall > after[0]]
            if falls.size == 0 or falls[0] - after[0] > period / 2:
                raise MeasureError(f"P{k} does not fall within half a period of its rise at {after[0] * 1e9:.3f} ns")
            offset = after[0] - start - k * period / OUTPUTS
            if abs(offset) > period / 16:
                raise MeasureError(f"P{k} rises {offset * 1e12:.0f} ps away from its place, out of order")
            rise_k.append(offset)
            width_k.append(falls[0] - after[0])
        offsets.append(float(np.mean(rise_k)) * 1e12)
        widths.append(float(np.mean(width_k)) * 1e12)
    _, ck_fall = crossings(t, ck, level)
    before = ck_fall[ck_fall <= starts[0]]
    if before.size == 0:
        raise MeasureError("CK does not fall before P0's first measured rise")
    delay = (starts[0] - before[-1]) * 1e12
    if delay > period * 1e12 / 2:
        raise MeasureError(f"P0 rises {delay:.0f} ps after CK falls, more than half a period")
    result = {"pulse_delay_ps": float(delay), "pulse_period_ps": period * 1e12}
    for k in range(OUTPUTS):
        result[f"rise_offset_ps_{k}"] = offsets[k]
        result[f"width_ps_{k}"] = widths[k]
    return result


def start_delay(t, ck, vdd, period, enable_at=0.0):
    """Time in ps from EN to the ring's first step, from CK's first rise.

    From the preset the ring steps first at an eighth of its period and CK
    rises when phase 0 falls, three eighths later.
    """
    rising, _ = crossings(t, ck, vdd / 2)
    rising = rising[rising > enable_at]
    if rising.size == 0:
        raise MeasureError("CK never rises after EN")
    return float((rising[0] - enable_at - 3 * period / 8) * 1e12)


# Parameter file

def write_parameters(path, p, title):
    missing = [name for name in PARAMETER_NAMES if name not in p]
    if missing:
        raise MeasureError(f"parameters missing: {', '.join(missing)}")
    lines = [f"# {title}"]
    for name in PARAMETER_NAMES:
        value = p[name]
        if not math.isfinite(value):
            raise MeasureError(f"parameter {name} is not finite")
        lines.append(f"{name} {value:.9g}")
    with open(path, "w", encoding="utf-8") as file:
        file.write("\n".join(lines) + "\n")


def read_parameters(path):
    p = {}
    try:
        with open(path, encoding="utf-8") as file:
            lines = file.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2 or fields[0] not in PARAMETER_NAMES or fields[0] in p:
            raise MeasureError(f"{path}: line {number} is not a new parameter and its value: {line!r}")
        try:
            p[fields[0]] = float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}: line {number}: non-numeric value {fields[1]!r}") from None
        if not math.isfinite(p[fields[0]]):
            raise MeasureError(f"{path}: line {number}: {fields[0]} is not finite")
    missing = [name for name in PARAMETER_NAMES if name not in p]
    if missing:
        raise MeasureError(f"{path}: parameters missing: {', '.join(missing)}")
    return p
