"""Tests of the harmonic-rejection budget on pulse sets with known answers."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "meas" / "budget.py"
sys.path.insert(0, str(SCRIPT.parent))

import budget  # noqa: E402

PERIOD = 1e6 / 930
IDEAL_RISES = np.arange(8) * PERIOD / 8
IDEAL_WIDTHS = np.full(8, PERIOD / 8)
TIGHT_DB = 1e-6


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], cwd=ROOT, capture_output=True, text=True)


def late(phase, degrees):
    rises = IDEAL_RISES.copy()
    rises[phase] += degrees / 360 * PERIOD
    return rises


def wide(phase, percent):
    widths = IDEAL_WIDTHS.copy()
    widths[phase] += percent / 100 * PERIOD
    return widths


# Closed forms
# A unit rectangle from r to r + w has the coefficient
# sin(n pi w/T)/(n pi) exp(-j 2 pi n (r + w/2)/T). Output m gives pulse j the
# weight sqrt(2) sin(phi), phi = pi (1 + j - m)/4, and its ideal fundamental
# is 4 sqrt(2) sin(pi/8)/pi. Ideal pulses cancel n = 3 and 5, so a_n is only
# the change in pulse j, and a_1 is the ideal one plus that change.
#
# Pulse j late by theta (radians of the fundamental):
#   |a_n| = sqrt(2) |sin phi| sin(n pi/8)/(n pi) 2 |sin(n theta/2)|
#   |a_1| = sqrt(2) sin(pi/8)/pi sqrt((sin phi (3 + cos theta))^2 + (4 cos phi + sin phi sin theta)^2)
# Pulse j wider by eps of the period, the extra piece a rectangle of width
# eps T at its end:
#   |a_n| = sqrt(2) |sin phi| |sin(n pi eps)|/(n pi)
#   |a_1| = sqrt(2)/pi |4 sin(pi/8) exp(j (phi - 3 pi/8)) + sin phi sin(pi eps) exp(-j pi eps)|
# The worst outputs are the two with |sin phi| = 1.

def late_db(harmonic, phase, output, theta):
    n = harmonic
    phi = math.pi * (1 + phase - output) / 4
    s, c = math.sin(phi), math.cos(phi)
    if abs(s) < 1e-12:
        return math.inf
    fundamental = math.sin(math.pi / 8) * math.hypot(s * (3 + math.cos(theta)), 4 * c + s * math.sin(theta))
    leak = 2 * abs(s) * math.sin(n * math.pi / 8) * abs(math.sin(n * theta / 2)) / n
    return 20 * math.log10(fundamental / leak)


def late_worst_db(harmonic, theta):
    n = harmonic
    ratio = n * math.sin(math.pi / 8) * math.sqrt(10 + 6 * math.cos(theta))
    return 20 * math.log10(ratio / (2 * math.sin(n * math.pi / 8) * abs(math.sin(n * theta / 2))))


def wide_db(harmonic, phase, output, eps):
    n = harmonic
    phi = math.pi * (1 + phase - output) / 4
    s = math.sin(phi)
    if abs(s) < 1e-12:
        return math.inf
    fundamental = abs(4 * math.sin(math.pi / 8) * np.exp(1j * (phi - 3 * math.pi / 8))
                      + s * math.sin(math.pi * eps) * np.exp(-1j * math.pi * eps))
    return 20 * math.log10(n * fundamental / (abs(s) * abs(math.sin(n * math.pi * eps))))


def wide_worst_db(harmonic, eps):
    n = harmonic
    fundamental = abs(4 * math.sin(math.pi / 8) * np.exp(1j * math.pi / 8)
                      + math.sin(math.pi * eps) * np.exp(-1j * math.pi * eps))
    return 20 * math.log10(n * fundamental / abs(math.sin(n * math.pi * eps)))


def assert_outputs(found, expected):
    expected = np.asarray(expected)
    cancelled = np.isinf(expected)
    assert found[~cancelled] == pytest.approx(expected[~cancelled], abs=TIGHT_DB)
    assert (found[cancelled] > 200).all()


# Ideal pulses

@pytest.mark.parametrize("period", [PERIOD, 1e6 / 420])
def test_ideal_pulses_cancel_third_and_fifth(period):
    result = budget.rejection(np.arange(8) * period / 8, np.full(8, period / 8), period)
    assert result.hr3_db > 200
    assert result.hr5_db > 200


def test_weights_are_one_root_two_one():
    assert budget.WEIGHTS == pytest.approx([1, math.sqrt(2), 1, 0, -1, -math.sqrt(2), -1, 0], abs=1e-15)


# One late phase

def test_one_degree_late_reads_39_55_db():
    # The worst output weights the late pulse by sqrt(2); small errors give
    # about 20 log10(4 tan(pi/8)/theta) for both harmonics.
    result = budget.rejection(late(3, 1.0), IDEAL_WIDTHS, PERIOD)
    assert result.hr3_db == pytest.approx(39.5489, abs=1e-4)
    assert result.hr5_db == pytest.approx(39.5506, abs=1e-4)


@pytest.mark.parametrize("phase", [0, 3, 6])
@pytest.mark.parametrize("degrees", [1.0, -1.0, 2.5])
def test_one_late_phase_matches_the_closed_form(phase, degrees):
    theta = math.radians(degrees)
    result = budget.rejection(late(phase, degrees), IDEAL_WIDTHS, PERIOD)
    assert result.hr3_db == pytest.approx(late_worst_db(3, theta), abs=TIGHT_DB)
    assert result.hr5_db == pytest.approx(late_worst_db(5, theta), abs=TIGHT_DB)
    assert_outputs(result.hr3_per_output, [late_db(3, phase, m, theta) for m in range(8)])
    assert_outputs(result.hr5_per_output, [late_db(5, phase, m, theta) for m in range(8)])


def test_late_and_early_differ_on_the_diagonal_outputs():
    # The worst is even in theta, the outputs that weight the pulse by 1 are not
    later = budget.rejection(late(2, 2.0), IDEAL_WIDTHS, PERIOD).hr3_per_output
    earlier = budget.rejection(late(2, -2.0), IDEAL_WIDTHS, PERIOD).hr3_per_output
    theta = math.radians(2.0)
    assert_outputs(later, [late_db(3, 2, m, theta) for m in range(8)])
    assert_outputs(earlier, [late_db(3, 2, m, -theta) for m in range(8)])
    assert abs(later[0] - earlier[0]) > 0.05


# One wide pulse

@pytest.mark.parametrize("phase", [1, 4, 7])
@pytest.mark.parametrize("percent", [0.5, -0.4, 1.5])
def test_one_wide_pulse_matches_the_closed_form(phase, percent):
    eps = percent / 100
    result = budget.rejection(IDEAL_RISES, wide(phase, percent), PERIOD)
    assert result.hr3_db == pytest.approx(wide_worst_db(3, eps), abs=TIGHT_DB)
    assert result.hr5_db == pytest.approx(wide_worst_db(5, eps), abs=TIGHT_DB)
    assert_outputs(result.hr3_per_output, [wide_db(3, phase, m, eps) for m in range(8)])
    assert_outputs(result.hr5_per_output, [wide_db(5, phase, m, eps) for m in range(8)])


def test_a_pulse_grown_at_its_start_differs_on_the_diagonal_outputs():
    # Time reversal keeps the worst, but not the outputs that weight the pulse by 1
    result = budget.rejection(late(5, -3.6), wide(5, 1.0), PERIOD)
    at_end = np.array([wide_db(3, 5, m, 0.01) for m in range(8)])
    assert result.hr3_db == pytest.approx(wide_worst_db(3, 0.01), abs=TIGHT_DB)
    diagonal = [1, 3, 5, 7]
    assert np.abs(result.hr3_per_output[diagonal] - at_end[diagonal]).max() > 0.05


# Worst over the outputs

@pytest.mark.parametrize("first, second", [(1.0, 2.5), (2.5, 1.0)])
def test_unequal_errors_in_both_orders_give_the_same_worst(first, second):
    # P1 carries weight sqrt(2) in outputs 0 and 4 and none in 2 and 6, P3 the
    # reverse, so the worst comes from the in-phase output in one order and
    # from the quadrature output in the other.
    rises = IDEAL_RISES.copy()
    rises[1] += first / 360 * PERIOD
    rises[3] += second / 360 * PERIOD
    result = budget.rejection(rises, IDEAL_WIDTHS, PERIOD)
    worst = late_worst_db(3, math.radians(2.5))
    assert result.hr3_db == pytest.approx(worst, abs=TIGHT_DB)
    assert result.hr3_per_output[[0, 4]] == pytest.approx([late_worst_db(3, math.radians(first))] * 2,
                                                          abs=TIGHT_DB)
    assert result.hr3_per_output[[2, 6]] == pytest.approx([late_worst_db(3, math.radians(second))] * 2,
                                                          abs=TIGHT_DB)
    worst_output = int(np.argmin(result.hr3_per_output))
    assert worst_output % 4 == (2 if second > first else 0)


def test_the_phase_called_zero_does_not_matter():
    generator = np.random.default_rng(5)
    rises = IDEAL_RISES + generator.normal(0, 3, 8)
    widths = IDEAL_WIDTHS + generator.normal(0, 2, 8)
    reference = budget.rejection(rises, widths, PERIOD)
    for shift in range(1, 8):
        moved = np.roll(rises, -shift)
        moved = (moved - moved[0]) % PERIOD
        found = budget.rejection(moved, np.roll(widths, -shift), PERIOD)
        assert found.hr3_db == pytest.approx(reference.hr3_db, abs=1e-9)
        assert found.hr5_db == pytest.approx(reference.hr5_db, abs=1e-9)
        assert found.hr3_db < 60


# Wrong weights and errors are caught by the tolerance

@pytest.mark.parametrize("weights", [
    [2, math.sqrt(2), 1, 0, -1, -math.sqrt(2), -1, 0],
    [1, 2 * math.sqrt(2), 1, 0, -1, -2 * math.sqrt(2), -1, 0],
    [1, math.sqrt(2) / 2, 1, 0, -1, -math.sqrt(2) / 2, -1, 0],
    [1, math.sqrt(2), 1, 0, 1, -math.sqrt(2), -1, 0],
    [1, math.sqrt(2), -1, 0, -1, -math.sqrt(2), -1, 0],
])
def test_a_wrong_weight_is_caught(weights):
    ideal = budget.rejection(IDEAL_RISES, IDEAL_WIDTHS, PERIOD, weights)
    assert min(ideal.hr3_db, ideal.hr5_db) < 40
    skewed = budget.rejection(late(3, 1.0), IDEAL_WIDTHS, PERIOD, weights)
    assert abs(skewed.hr3_db - late_worst_db(3, math.radians(1.0))) > 100 * TIGHT_DB


def test_a_doubled_error_is_caught():
    result = budget.rejection(late(3, 2.0), IDEAL_WIDTHS, PERIOD)
    assert abs(result.hr3_db - late_worst_db(3, math.radians(1.0))) > 5
    result = budget.rejection(IDEAL_RISES, wide(3, 1.0), PERIOD)
    assert abs(result.hr3_db - wide_worst_db(3, 0.005)) > 5


# Bad input

@pytest.mark.parametrize("rises, widths, period, fragment", [
    (IDEAL_RISES[:7], IDEAL_WIDTHS, PERIOD, "rises: expected 8 values"),
    (IDEAL_RISES, IDEAL_WIDTHS[1:], PERIOD, "widths: expected 8 values"),
    (np.where(np.arange(8) == 4, np.nan, IDEAL_RISES), IDEAL_WIDTHS, PERIOD, "non-finite"),
    (IDEAL_RISES, np.where(np.arange(8) == 2, np.inf, IDEAL_WIDTHS), PERIOD, "non-finite"),
    (list(IDEAL_RISES[:5]) + ["x"] + list(IDEAL_RISES[6:]), IDEAL_WIDTHS, PERIOD, "not a list of numbers"),
    (IDEAL_RISES, IDEAL_WIDTHS, "1075ps", "period: not a number"),
    (IDEAL_RISES, IDEAL_WIDTHS, 0.0, "period must be positive"),
    (IDEAL_RISES, IDEAL_WIDTHS, math.nan, "period must be positive"),
    (IDEAL_RISES, np.where(np.arange(8) == 6, 0.0, IDEAL_WIDTHS), PERIOD, "width of pulse 6"),
    (IDEAL_RISES, np.where(np.arange(8) == 6, -1.0, IDEAL_WIDTHS), PERIOD, "width of pulse 6"),
    (IDEAL_RISES, np.where(np.arange(8) == 1, PERIOD, IDEAL_WIDTHS), PERIOD, "width of pulse 1"),
    (IDEAL_RISES[[0, 1, 2, 4, 3, 5, 6, 7]], IDEAL_WIDTHS, PERIOD, "not in order"),
    (IDEAL_RISES + np.where(np.arange(8) == 7, PERIOD / 8, 0), IDEAL_WIDTHS, PERIOD, "not in order"),
])
def test_bad_timing_fails(rises, widths, period, fragment):
    with pytest.raises(budget.BudgetError, match=fragment):
        budget.rejection(rises, widths, period)


# Sweep tables

def printed(result):
    lines = result.stdout.splitlines()
    assert lines[0] == "freq_mhz,band,vctrl_v,hr3_db,hr5_db"
    return [[float(field) for field in line.split(",")] for line in lines[1:]]


def test_table_command_prints_each_row():
    result = run("tests/cases/budget_known.csv")
    assert result.returncode == 0, result.stderr
    rows = printed(result)
    assert [row[:3] for row in rows] == [[930, 1, 0.6], [930, 1, 0.6], [930, 1, 0.6], [465, 0, 0.45]]
    assert min(rows[0][3:]) > 200
    theta = math.radians(1.0)
    for row in (rows[1], rows[3]):
        assert row[3:] == pytest.approx([late_worst_db(3, theta), late_worst_db(5, theta)], abs=1e-3)
    assert rows[2][3:] == pytest.approx([wide_worst_db(3, 0.005), wide_worst_db(5, 0.005)], abs=1e-3)


def test_table_sweep_reads_every_row():
    rows = budget.table_rejection(CASES / "budget_sweep.csv")
    assert [row["freq_mhz"] for row, _ in rows] == list(range(420, 961, 60))
    # Fixed offsets in ps grow in degrees with frequency
    hr3 = [found.hr3_db for _, found in rows]
    assert all(np.diff(hr3) < 0)


@pytest.mark.parametrize("name, fragment", [
    ("budget_absent.csv", "cannot read"),
    ("budget_missing_column.csv", "column rise5_ps missing"),
    ("budget_missing_phase.csv", "line 3: rise5_ps is empty"),
    ("budget_nan.csv", "line 4: width2_ps is not finite"),
    ("budget_non_numeric.csv", "line 2: rise6_ps is not a number"),
    ("budget_width_zero.csv", "line 3: width of pulse 4"),
    ("budget_width_period.csv", "line 3: width of pulse 4"),
    ("budget_swapped_rises.csv", "line 2: rises are not in order"),
    ("budget_short_row.csv", "line 3 has 19 fields"),
    ("budget_no_rows.csv", "no data rows"),
])
def test_bad_table_fails_without_a_figure(name, fragment):
    result = run(f"tests/cases/{name}")
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert fragment in result.stderr
