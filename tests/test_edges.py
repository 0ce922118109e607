"""Tests of the LO pulse edge measurements on synthetic cases."""

import csv
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "meas" / "edges.py"
sys.path.insert(0, str(SCRIPT.parent))

import edges  # noqa: E402

PERIOD = 1 / 930e6
ENABLE = 1e-9
PULSE_NAMES = [
    "outputs_ok",
    "spacing_err_deg",
    "duty_err_pct",
    "high_pct",
    "period_ps",
    "spacing_worst_pair",
    "spacing_sigma_deg",
    "hr3_db",
    "hr5_db",
]


def load_edges(name):
    rising = [[] for _ in range(8)]
    falling = [[] for _ in range(8)]
    with open(CASES / name, newline="") as file:
        for row in csv.DictReader(file):
            kind = {"rise": rising, "fall": falling}[row["edge"]]
            kind[int(row["output"])].append(float(row["time_s"]))
    return list(zip(rising, falling))


def from_wave(name, periods=8):
    t, waves = edges.read_waves(CASES / name)
    return edges.pulse_figures(edges.edges_from_waves(t, waves, 0.6), periods)


def run(*args, cwd=ROOT, **environment):
    # SIGNOFF_ variables of the calling shell are dropped so that each test
    # sets exactly the ones it means.
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(environment)
    return subprocess.run(
        [sys.executable, str(SCRIPT), *args], cwd=cwd, env=env, capture_output=True, text=True
    )


def figures(result):
    pairs = [line.split(" = ") for line in result.stdout.splitlines()]
    return {name: float(value) for name, value in pairs}


def assert_failed(result, fragment):
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert fragment in result.stderr


# Crossings

def test_crossings_interpolate_between_uneven_samples():
    t = [0.0, 1.0, 3.0, 3.5, 6.0, 10.0]
    v = [0.0, 0.4, 1.2, 1.2, 0.2, 0.0]
    rise, fall = edges.crossings(t, v, 0.6)
    assert rise == pytest.approx([1.5], abs=1e-12)
    assert fall == pytest.approx([3.5 + 2.5 * 0.6], abs=1e-12)


# Spacing

def test_skew_on_p3_from_edge_set():
    result = edges.pulse_figures(load_edges("edges_skew_p3.csv"))
    assert result.outputs_ok == 8
    assert result.spacing_err_deg == pytest.approx(2.0, abs=0.01)
    assert result.spacing_worst_pair in (2, 3)
    assert result.duty_err_pct == pytest.approx(0.0, abs=1e-9)
    assert result.period == pytest.approx(PERIOD, rel=1e-9)


def test_skew_on_p3_from_waveform():
    result = from_wave("wave_skew_p3.txt")
    assert result.outputs_ok == 8
    assert result.spacing_err_deg == pytest.approx(2.0, abs=0.01)
    assert result.spacing_worst_pair in (2, 3)


def test_pulse_command_prints_every_figure():
    result = run("pulse", "tests/cases/wave_skew_p3.txt", "--vdd", "1.2")
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == PULSE_NAMES
    values = figures(result)
    assert values["outputs_ok"] == 8
    assert values["spacing_err_deg"] == pytest.approx(2.0, abs=0.01)
    assert values["spacing_worst_pair"] in (2, 3)
    assert values["duty_err_pct"] == pytest.approx(0.8, abs=1e-4)
    assert values["high_pct"] == pytest.approx(95.0, abs=1e-3)
    assert values["period_ps"] == pytest.approx(1e12 * PERIOD, abs=1e-3)
    assert values["spacing_sigma_deg"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize(
    "name, pair", [("edges_two_skews_ab.csv", 5), ("edges_two_skews_ba.csv", 1)]
)
def test_worst_of_two_skews_from_edge_set(name, pair):
    result = edges.pulse_figures(load_edges(name))
    assert result.spacing_err_deg == pytest.approx(3.0, abs=0.01)
    assert result.spacing_worst_pair == pair


@pytest.mark.parametrize(
    "name, pair", [("wave_two_skews_ab.txt", 5), ("wave_two_skews_ba.txt", 1)]
)
def test_worst_of_two_skews_from_waveform(name, pair):
    result = from_wave(name, periods=4)
    assert result.outputs_ok == 8
    assert result.spacing_err_deg == pytest.approx(3.0, abs=0.01)
    assert result.spacing_worst_pair == pair


# Signed errors per pair and output

def test_signed_errors_of_a_skew_on_p3():
    # P3 late by 2 degrees: pair 2 is 2 degrees wide, pair 3 as much short
    result = edges.pulse_errors(load_edges("edges_skew_p3.csv"))
    assert result.outputs_ok == 8
    assert result.spacing_deg == pytest.approx([0, 0, 2, -2, 0, 0, 0, 0], abs=1e-6)
    assert result.duty_pct == pytest.approx([0] * 8, abs=1e-9)
    assert result.period == pytest.approx(PERIOD, rel=1e-9)
    assert edges.spacing_sigma(result) == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize(
    "name, every, once",
    [("edges_two_skews_ab.csv", 1, 5), ("edges_two_skews_ba.csv", 5, 1)],
)
def test_signed_errors_are_means_over_the_periods(name, every, once):
    # One pair is 2 degrees wide in every period, the other 3 degrees short in
    # one period of the eight, and pair 7 takes up both.
    result = edges.pulse_errors(load_edges(name))
    expected = np.zeros(8)
    expected[every] = 2.0
    expected[once] = -3.0 / 8
    expected[7] = -2.0 + 3.0 / 8
    assert result.spacing_deg == pytest.approx(expected, abs=1e-6)
    assert result.spacing_deg.sum() == pytest.approx(0.0, abs=1e-9)


def test_signed_duty_errors_per_output():
    # P5 is 0.8 % wide in one period and P2 0.6 % narrow in another
    result = edges.pulse_errors(load_edges("edges_duty_p5.csv"))
    expected = np.zeros(8)
    expected[5] = 0.8 / 8
    expected[2] = -0.6 / 8
    assert result.duty_pct == pytest.approx(expected, abs=1e-9)
    assert result.spacing_deg == pytest.approx(np.zeros(8), abs=1e-9)


def test_signed_errors_leave_a_dead_output_out():
    result = edges.pulse_errors(load_edges("edges_dead_p3.csv"))
    assert result.outputs_ok == 7
    assert np.isnan(result.spacing_deg[[2, 3]]).all()
    assert np.isnan(result.duty_pct[3])
    assert result.spacing_deg[[0, 1, 4, 7]] == pytest.approx([0, 0, 0, 0], abs=1e-6)
    assert result.spacing_deg[[5, 6]] == pytest.approx([1, -1], abs=1e-6)
    assert edges.spacing_sigma(result) == pytest.approx(np.sqrt(2 / 6), abs=1e-6)


def test_signed_errors_without_a_pair():
    with pytest.raises(edges.TooFewPairsError) as failure:
        edges.pulse_errors(load_edges("edges_even_only.csv"))
    assert failure.value.outputs_ok == 4


def test_signed_errors_need_the_periods():
    with pytest.raises(edges.MeasureError, match="too few periods"):
        edges.pulse_errors(load_edges("edges_skew_p3.csv"), periods=11)


# Scaling and swaps

def test_half_frequency_keeps_degrees_and_doubles_period():
    result = edges.pulse_figures(load_edges("edges_skew_p3_465mhz.csv"))
    assert result.period == pytest.approx(2 * PERIOD, rel=1e-9)
    assert result.spacing_err_deg == pytest.approx(2.0, abs=0.01)


def test_p0_at_double_rate_leaves_no_pair():
    # Every other half period P4 rises together with P0, so neither is ahead
    # of the other and P0 is not ok either.
    with pytest.raises(edges.TooFewPairsError) as failure:
        edges.pulse_figures(load_edges("edges_p0_double_rate.csv"))
    assert failure.value.outputs_ok == 0


def test_double_pulse_is_not_ok():
    result = edges.pulse_figures(load_edges("edges_double_p5.csv"))
    assert result.outputs_ok == 7
    assert result.spacing_err_deg == pytest.approx(0.0, abs=1e-9)


def test_p0_double_pulse_leaves_no_pair():
    with pytest.raises(edges.TooFewPairsError) as failure:
        edges.pulse_figures(load_edges("edges_double_p0.csv"))
    assert failure.value.outputs_ok == 0


def test_pulse_without_fall_is_not_ok():
    result = edges.pulse_figures(load_edges("edges_missing_fall_p2.csv"))
    assert result.outputs_ok == 7


def test_period_cut_short_by_the_record_end_is_left_out():
    result = edges.pulse_figures(load_edges("edges_end_in_p7_pulse.csv"))
    assert result.outputs_ok == 8
    assert result.duty_err_pct == pytest.approx(0.5, abs=1e-9)
    assert result.window[1] == pytest.approx(0.5e-9 + 10 * PERIOD, rel=1e-12)


def test_swapped_outputs_are_not_ok():
    result = edges.pulse_figures(load_edges("edges_swap_p3_p4.csv"))
    assert result.outputs_ok == 6


def test_swapped_rise_and_fall_moves_spacing_and_duty():
    # 10 % pulses, so P3 reads its fall as the rise, 36 degrees late, and a
    # 90 % pulse.
    result = edges.pulse_figures(load_edges("edges_swap_rise_fall_p3.csv"))
    assert result.spacing_err_deg == pytest.approx(36.0, abs=0.01)
    assert result.duty_err_pct == pytest.approx(77.5, abs=1e-9)


# Duty and dead outputs

def test_duty_width_error_comes_back_exactly():
    result = edges.pulse_figures(load_edges("edges_duty_p5.csv"))
    assert result.outputs_ok == 8
    assert result.duty_err_pct == pytest.approx(0.8, abs=1e-9)
    assert result.spacing_err_deg == pytest.approx(0.0, abs=1e-9)


def test_dead_output_is_left_out_of_spacing():
    result = edges.pulse_figures(load_edges("edges_dead_p3.csv"))
    assert result.outputs_ok == 7
    assert result.spacing_err_deg == pytest.approx(1.0, abs=0.01)
    assert result.spacing_worst_pair in (5, 6)


def test_even_outputs_only_leave_no_pair():
    with pytest.raises(edges.TooFewPairsError) as failure:
        edges.pulse_figures(load_edges("edges_even_only.csv"))
    assert failure.value.outputs_ok == 4


def test_pulse_command_prints_only_outputs_ok_without_a_pair():
    result = run("pulse", "tests/cases/wave_even_only.txt", "--vdd", "1.2", "--periods", "2")
    assert result.returncode != 0
    assert result.stdout == "outputs_ok = 4\n"
    assert "no two adjacent outputs" in result.stderr


def test_pulse_command_fails_without_p0():
    result = run("pulse", "tests/cases/wave_p0_dead.txt", "--vdd", "1.2", "--periods", "2")
    assert_failed(result, "P0 gives no period")


def test_too_few_periods():
    with pytest.raises(edges.MeasureError, match="too few periods"):
        edges.pulse_figures(load_edges("edges_skew_p3.csv"), periods=11)
    result = run("pulse", "tests/cases/wave_skew_p3.txt", "--vdd", "1.2", "--periods", "11")
    assert_failed(result, "too few periods")


# High level

def test_high_level_is_taken_in_the_window_only():
    t, waves = edges.read_waves(CASES / "wave_skew_p3.txt")
    window = from_wave("wave_skew_p3.txt").window
    assert edges.high_pct(t, waves, 1.2, window) == pytest.approx(95.0, abs=1e-9)
    assert edges.high_pct(t, waves, 1.2, (0.0, window[1])) == pytest.approx(90.0, abs=1e-9)


@pytest.mark.parametrize("name", ["wave_high_kick_ab.txt", "wave_high_kick_ba.txt"])
def test_high_level_is_the_plateau_not_the_kick(name):
    # Plateaus of 80 % and 85 %, each kicked 10 % higher before the fall. The
    # peaks are 90 % and 95 %.
    result = run("pulse", f"tests/cases/{name}", "--vdd", "1.2", "--periods", "4")
    assert result.returncode == 0, result.stderr
    high = figures(result)["high_pct"]
    assert high == pytest.approx(80.0, abs=0.01)
    assert high < 90


@pytest.mark.parametrize("name, held", [("wave_high_clean.txt", 93.0), ("wave_high_sloped.txt", 65.0)])
def test_high_level_of_clean_and_sloped_pulses(name, held):
    # The sloped pulse rises from 50 % to 80 % across its width, so its
    # lowest point in the middle half is 57.5 % and its peak near 78 %.
    t, waves = edges.read_waves(CASES / name)
    window = from_wave(name, periods=4).window
    assert edges.high_pct(t, waves, 1.2, window) == pytest.approx(held, abs=0.05)
    assert edges.high_pct(t, waves, 0.6, window) == pytest.approx(2 * held, abs=0.1)


def test_high_level_needs_a_whole_pulse_in_the_window():
    t, waves = edges.read_waves(CASES / "wave_high_clean.txt")
    with pytest.raises(edges.MeasureError, match="no complete pulse"):
        edges.high_pct(t, waves, 1.2, (t[-1], t[-1] + PERIOD))


# Start-up order

def test_order_after_third_harmonic_start():
    t_order = edges.order_time(load_edges("edges_startup_h3.csv"), ENABLE)
    assert t_order == pytest.approx(4.3, abs=1e-9)


def test_order_command_after_third_harmonic_start():
    result = run("order", "tests/cases/wave_startup.txt", "--vdd", "1.2", "--t-enable", "1e-9")
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("t_order_ns = ")
    assert figures(result)["t_order_ns"] == pytest.approx(4.3, abs=1e-3)


@pytest.mark.parametrize("files", [
    ["wave_startup.txt", "wave_startup_late.txt"],
    ["wave_startup_late.txt", "wave_startup.txt"],
])
def test_order_command_reports_the_worst_start(files):
    result = run("order", *[f"tests/cases/{name}" for name in files], "--vdd", "1.2", "--t-enable", "1e-9")
    assert result.returncode == 0, result.stderr
    found = figures(result)
    assert found["t_order_wave_startup_ns"] == pytest.approx(4.3, abs=1e-3)
    assert found["t_order_wave_startup_late_ns"] == pytest.approx(5.9, abs=1e-3)
    assert found["t_order_ns"] == pytest.approx(5.9, abs=1e-3)


def test_order_never_reached_raises():
    with pytest.raises(edges.MeasureError, match="not shown in order"):
        edges.order_time(load_edges("edges_startup_never.csv"), ENABLE)


@pytest.mark.parametrize("settled_edges, decided", [(25, True), (24, False)])
def test_order_needs_24_ordered_edges_after_the_switch(settled_edges, decided):
    last = 5.3e-9 + (settled_edges - 1) / 8 * PERIOD
    cut = [
        ([time for time in rise if time < last + PERIOD / 16], fall)
        for rise, fall in load_edges("edges_startup_h3.csv")
    ]
    if decided:
        assert edges.order_time(cut, ENABLE) == pytest.approx(4.3, abs=1e-9)
    else:
        with pytest.raises(edges.MeasureError, match="not shown in order"):
            edges.order_time(cut, ENABLE)


def test_order_while_the_ring_speeds_up():
    t_order = edges.order_time(load_edges("edges_startup_ramp.csv"), ENABLE)
    assert t_order == pytest.approx(1.0, abs=1e-9)


def test_order_holds_through_a_stall_of_half_a_period():
    # A period of 1.5 T next to T is within the factor of two that order allows,
    # as a ring still settling its bias can show.
    t_order = edges.order_time(load_edges("edges_startup_stall.csv"), ENABLE)
    assert t_order == pytest.approx(1.0, abs=1e-9)


def test_order_after_a_stall_of_one_and_a_half_periods():
    t_order = edges.order_time(load_edges("edges_startup_long_stall.csv"), ENABLE)
    assert t_order == pytest.approx(1.0 + 6.5 * PERIOD * 1e9, abs=1e-9)


def test_order_after_a_double_pulse():
    t_order = edges.order_time(load_edges("edges_startup_double.csv"), ENABLE)
    assert t_order == pytest.approx(1.0 + 3.75 * PERIOD * 1e9, abs=1e-9)


# Harmonic rejection
# Closed forms of the worst output, derived in test_budget.py: one pulse late
# by theta, or wider by eps of the period.

def late_worst_db(n, theta):
    ratio = n * math.sin(math.pi / 8) * math.sqrt(10 + 6 * math.cos(theta))
    return 20 * math.log10(ratio / (2 * math.sin(n * math.pi / 8) * abs(math.sin(n * theta / 2))))


def wide_worst_db(n, eps):
    fundamental = abs(4 * math.sin(math.pi / 8) * np.exp(1j * math.pi / 8)
                      + math.sin(math.pi * eps) * np.exp(-1j * math.pi * eps))
    return 20 * math.log10(n * fundamental / abs(math.sin(n * math.pi * eps)))


def test_pulse_timing_of_a_skew_on_p3():
    rises, widths, period = edges.pulse_timing(load_edges("edges_skew_p3.csv"))
    expected = np.arange(8) * PERIOD / 8
    expected[3] += 2 / 360 * PERIOD
    assert rises == pytest.approx(expected, abs=1e-18)
    assert widths == pytest.approx(np.full(8, PERIOD / 8), abs=1e-18)
    assert period == pytest.approx(PERIOD, rel=1e-9)


def test_pulse_timing_takes_the_mean_width():
    # P5 is 0.8 % wide in one period of the eight, P2 0.6 % narrow in another
    _, widths, _ = edges.pulse_timing(load_edges("edges_duty_p5.csv"))
    expected = np.full(8, PERIOD / 8)
    expected[5] += 0.008 / 8 * PERIOD
    expected[2] -= 0.006 / 8 * PERIOD
    assert widths == pytest.approx(expected, abs=1e-18)


def test_pulse_timing_needs_every_output():
    with pytest.raises(edges.MeasureError, match="all 8 outputs ok, 7 are"):
        edges.pulse_timing(load_edges("edges_dead_p3.csv"))


@pytest.mark.parametrize("name, expected", [
    ("wave_late_p3.txt", [late_worst_db(3, math.radians(1)), late_worst_db(5, math.radians(1))]),
    ("wave_wide_p6.txt", [wide_worst_db(3, 0.005), wide_worst_db(5, 0.005)]),
])
def test_pulse_command_prints_harmonic_rejection(name, expected):
    # P3 one degree late, or P6 at 13 % duty, in every period
    result = run("pulse", f"tests/cases/{name}", "--vdd", "1.2", "--periods", "4")
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert [values["hr3_db"], values["hr5_db"]] == pytest.approx(expected, abs=1e-3)


def test_pulse_command_leaves_out_rejection_without_every_output():
    result = run("pulse", "tests/cases/wave_dead_p5.txt", "--vdd", "1.2", "--periods", "2")
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == PULSE_NAMES[:-2]
    assert figures(result)["outputs_ok"] == 7
    assert "no hr3_db or hr5_db, 7 of 8 outputs ok" in result.stderr


# Bad input

@pytest.mark.parametrize(
    "name, fragment",
    [
        ("wave_absent.txt", "file not found"),
        ("wave_truncated_row.txt", "line 21 has 6 values"),
        ("wave_missing_column.txt", "column v(p5) missing"),
        ("wave_non_numeric.txt", "line 12: non-numeric value"),
        ("wave_nan.txt", "line 9: non-finite value"),
        ("wave_time_backwards.txt", "time goes backwards at line 15"),
    ],
)
@pytest.mark.parametrize("command", ["pulse", "order"])
def test_bad_input_fails_without_a_figure(command, name, fragment):
    result = run(command, f"tests/cases/{name}", "--vdd", "1.2")
    assert_failed(result, fragment)


def test_supply_and_folder_from_the_environment(tmp_path):
    result = run(
        "pulse", "wave_skew_p3.txt", cwd=tmp_path, SIGNOFF_VDD="1.2", SIGNOFF_DIR=str(CASES)
    )
    assert result.returncode == 0, result.stderr
    assert figures(result)["high_pct"] == pytest.approx(95.0, abs=1e-3)


def test_missing_supply_fails():
    result = run("pulse", "tests/cases/wave_skew_p3.txt")
    assert_failed(result, "no supply voltage")

