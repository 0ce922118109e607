"""Tests of the band-edge, coverage and monotonic measurements on synthetic records."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "meas" / "tuning.py"
sys.path.insert(0, str(SCRIPT.parent))

import tuning  # noqa: E402


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], cwd=ROOT, capture_output=True, text=True)


def figures(result):
    found = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


# Frequency of one setting

def test_frequency_from_whole_periods():
    period = 1 / 933.3e6
    rising = 0.4e-9 + period * np.arange(20)
    hertz, periods = tuning.frequency(rising, 0.0, 12e-9)
    assert hertz == pytest.approx(933.3e6, rel=1e-9)
    assert periods == 8


def test_frequency_ignores_the_first_two_ns():
    # Fast edges before the settling time must not count
    rising = np.concatenate([[0.1e-9, 0.2e-9, 0.3e-9], 2.5e-9 + 2e-9 * np.arange(4)])
    hertz, periods = tuning.frequency(rising, 0.0, 10e-9)
    assert hertz == pytest.approx(500e6, rel=1e-9)
    assert periods == 3


def test_frequency_from_the_last_three_periods():
    # A ring still speeding up after a step: the settled tail counts
    periods = [2.4e-9, 2.1e-9, 2.02e-9, 2e-9, 2e-9, 2e-9]
    rising = 2.5e-9 + np.concatenate([[0.0], np.cumsum(periods)])
    hertz, count = tuning.frequency(rising, 0.0, 20e-9)
    assert hertz == pytest.approx(500e6, rel=1e-9)
    assert count == 6


def test_frequency_needs_three_periods():
    with pytest.raises(tuning.MeasureError, match="2 settled periods, 3 needed"):
        tuning.frequency(2.5e-9 + 2e-9 * np.arange(3), 0.0, 10e-9)


# Coverage

def test_coverage_of_overlapping_ranges():
    assert tuning.covered_pct([(380, 646), (460, 782), (540, 918), (620, 1054)]) == pytest.approx(100.0)


@pytest.mark.parametrize("ranges", [
    [(440, 540), (510, 610), (580, 680), (650, 750)],
    [(650, 750), (580, 680), (510, 610), (440, 540)],
])
def test_coverage_gap_in_both_orders(ranges):
    # 440 to 750 MHz of 420 to 960 MHz
    assert tuning.covered_pct(ranges) == pytest.approx(100 * 310 / 540)


def test_coverage_hole_between_bands():
    assert tuning.covered_pct([(400, 600), (700, 1000)]) == pytest.approx(100 * 440 / 540)


def test_coverage_of_ranges_outside_the_band():
    assert tuning.covered_pct([(100, 400), (1000, 1500)]) == 0.0


# Monotonic

def test_monotonic_in_either_stepping_order():
    steps = [(0.2, 500.0), (0.4, 560.0), (0.6, 630.0)]
    assert tuning.monotonic(steps) == 1
    assert tuning.monotonic(steps[::-1]) == 1


def test_monotonic_catches_a_dip_and_a_flat_step():
    assert tuning.monotonic([(0.2, 500.0), (0.4, 560.0), (0.6, 555.0)]) == 0
    assert tuning.monotonic([(0.2, 500.0), (0.4, 560.0), (0.6, 560.0)]) == 0


# Whole records through the command line

def test_tune_command_band_edges_and_full_cover():
    result = run("tune", "tests/cases/wave_tune_cover.txt", "--vdd", "1.2")
    assert result.returncode == 0, result.stderr
    found = figures(result)
    for code in range(8):
        assert found[f"f_low_b{code}_mhz"] == pytest.approx(380 + 80 * code, rel=1e-4)
        assert found[f"f_high_b{code}_mhz"] == pytest.approx(1.7 * (380 + 80 * code), rel=1e-4)
    assert found["covered_pct"] == pytest.approx(100.0)
    assert found["periods_min"] >= 3


@pytest.mark.parametrize("name", ["wave_tune_gap.txt", "wave_tune_gap_reversed.txt"])
def test_tune_command_gap_in_both_band_orders(name):
    result = run("tune", f"tests/cases/{name}", "--vdd", "1.2")
    assert result.returncode == 0, result.stderr
    assert figures(result)["covered_pct"] == pytest.approx(100 * 520 / 540, abs=1e-3)


def test_tune_command_fails_on_a_short_setting():
    result = run("tune", "tests/cases/wave_tune_short.txt", "--vdd", "1.2")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "settled periods" in result.stderr


@pytest.mark.parametrize("name, expected", [
    ("wave_kvco_rising.txt", 1),
    ("wave_kvco_downward.txt", 1),
    ("wave_kvco_dip.txt", 0),
])
def test_kvco_command(name, expected):
    result = run("kvco", f"tests/cases/{name}", "--vdd", "1.2")
    assert result.returncode == 0, result.stderr
    found = figures(result)
    assert found["monotonic"] == expected
    assert found["kvco_mhz_per_v"] == pytest.approx(325.0, rel=1e-4)


def test_kvco_command_rejects_a_record_of_several_bands():
    result = run("kvco", "tests/cases/wave_tune_cover.txt", "--vdd", "1.2")
    assert result.returncode != 0
    assert result.stdout == ""


def test_tune_command_rejects_a_single_band_record():
    result = run("tune", "tests/cases/wave_kvco_rising.txt", "--vdd", "1.2")
    assert result.returncode != 0
    assert "bands 0 to 7" in result.stderr


@pytest.mark.parametrize("name", [
    "wave_truncated_row.txt", "wave_non_numeric.txt", "wave_missing_column.txt", "no_such_file.txt",
])
def test_garbled_input_fails(name):
    result = run("tune", f"tests/cases/{name}", "--vdd", "1.2")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error" in result.stderr


def test_no_supply_fails():
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "tune", "tests/cases/wave_tune_cover.txt"],
        cwd=ROOT, capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"},
    )
    assert result.returncode != 0
    assert "no supply" in result.stderr
