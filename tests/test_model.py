"""Tests of the model fit, the model bench's readers and the SystemVerilog model itself."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "meas"))
sys.path.insert(0, str(CASES))

import model_bench  # noqa: E402
import model_fit  # noqa: E402
from edges import MeasureError, read_waves  # noqa: E402
from make_model_cases import KNOWN, OFFSETS, WIDTHS  # noqa: E402

PULSE_NAMES = ["v(xdut.ck)"] + [f"v(p{k})" for k in range(8)]


# Bias fit

def test_bias_fit_returns_the_known_currents():
    sweeps = model_bench.read_bias(CASES / "model_bias_dc.txt", 1.2)
    p, worst = model_fit.fit_bias(sweeps, 1.2)
    assert worst < 0.2
    v = np.linspace(0.2, 1.0, 41)
    for code in range(8):
        assert model_fit.control_current(v, code, p) == pytest.approx(model_fit.control_current(v, code, KNOWN), rel=3e-3)


def test_bias_fit_returns_the_known_band_gains():
    p, _ = model_fit.fit_bias(model_bench.read_bias(CASES / "model_bias_dc.txt", 1.2), 1.2)
    for code in range(1, 8):
        assert p[f"band_gain_{code}"] == pytest.approx(KNOWN[f"band_gain_{code}"], rel=0.01)
    assert p["floor_ua"] == pytest.approx(KNOWN["floor_ua"], rel=0.03)


def test_bias_reader_keeps_the_band_codes():
    sweeps = model_bench.read_bias(CASES / "model_bias_dc.txt", 1.2)
    assert sorted(sweeps) == list(range(8))
    v, current = sweeps[5]
    at = np.argmin(abs(v - 0.6))
    assert current[at] == pytest.approx(model_fit.control_current(0.6, 5, KNOWN), rel=1e-6)
    assert current[at] > sweeps[4][1][at]


def test_bias_fit_needs_every_band():
    sweeps = model_bench.read_bias(CASES / "model_bias_dc_no_band_5.txt", 1.2)
    with pytest.raises(MeasureError, match="band codes 0 to 7"):
        model_fit.fit_bias(sweeps, 1.2)


def test_bias_reader_rejects_a_garbled_value():
    with pytest.raises(MeasureError, match="non-numeric"):
        model_bench.read_bias(CASES / "model_bias_dc_garbled.txt", 1.2)


def test_bias_reader_rejects_a_missing_file():
    with pytest.raises(MeasureError, match="cannot read"):
        model_bench.read_bias(CASES / "model_bias_dc_absent.txt", 1.2)


def test_bias_fit_rejects_a_negative_current():
    sweeps = model_bench.read_bias(CASES / "model_bias_dc.txt", 1.2)
    v, current = sweeps[2]
    sweeps[2] = (v, -current)
    with pytest.raises(MeasureError, match="finite and positive"):
        model_fit.fit_bias(sweeps, 1.2)


# Ring fit

def test_ring_fit_returns_the_known_law():
    current = np.array([70.0, 180.0, 260.0, 480.0, 750.0])
    mhz = model_fit.ring_frequency(current, KNOWN)
    p, worst = model_fit.fit_ring(current, mhz)
    assert worst < 0.05
    assert p["ring_fullon_mhz"] == pytest.approx(2100.0, rel=0.01)
    assert p["ring_k_mhz_per_ua"] == pytest.approx(4.3, rel=0.01)
    assert p["ring_order"] == pytest.approx(1.7, abs=0.011)


def test_ring_fit_of_the_plain_series_law():
    current = np.array([60.0, 150.0, 300.0, 500.0, 800.0])
    mhz = 1 / (1 / 2500.0 + 1 / (5.0 * current))
    p, _ = model_fit.fit_ring(current, mhz)
    assert p["ring_order"] == pytest.approx(1.0, abs=0.011)
    assert p["ring_fullon_mhz"] == pytest.approx(2500.0, rel=0.01)


def test_ring_fit_needs_four_points():
    with pytest.raises(MeasureError, match="four ring points"):
        model_fit.fit_ring([70.0, 200.0, 500.0], [300.0, 800.0, 1300.0])


def test_ring_fit_rejects_a_missing_frequency():
    with pytest.raises(MeasureError, match="finite"):
        model_fit.fit_ring([70.0, 200.0, 500.0, 700.0], [300.0, np.nan, 1300.0, 1500.0])


# Pulse figures

def test_pulse_figures_return_the_known_offsets_and_widths():
    t, (ck, *pulses) = read_waves(CASES / "model_pulses.txt", PULSE_NAMES)
    p = model_fit.pulse_figures(t, pulses, ck, 1.2, periods=4)
    assert p["pulse_period_ps"] == pytest.approx(1075.0, abs=0.05)
    assert p["pulse_delay_ps"] == pytest.approx(160.0, abs=0.05)
    for k in range(8):
        assert p[f"rise_offset_ps_{k}"] == pytest.approx(OFFSETS[k], abs=0.05)
        assert p[f"width_ps_{k}"] == pytest.approx(WIDTHS[k], abs=0.05)


def test_start_delay_from_the_first_ck_rise():
    t, (ck, *_) = read_waves(CASES / "model_pulses.txt", PULSE_NAMES)
    assert model_fit.start_delay(t, ck, 1.2, 1075e-12) == pytest.approx(2500.0, abs=0.05)


def test_pulse_figures_reject_swapped_outputs():
    t, (ck, *pulses) = read_waves(CASES / "model_pulses_swap_p3_p4.txt", PULSE_NAMES)
    with pytest.raises(MeasureError, match="P3 rises .* out of order"):
        model_fit.pulse_figures(t, pulses, ck, 1.2, periods=4)


def test_pulse_figures_need_enough_periods():
    t, (ck, *pulses) = read_waves(CASES / "model_pulses.txt", PULSE_NAMES)
    with pytest.raises(MeasureError, match="P0 rises"):
        model_fit.pulse_figures(t, pulses, ck, 1.2, periods=12)


# Parameter file

def test_parameter_file_round_trip(tmp_path):
    p = model_fit.read_parameters(CASES / "model_params_known.txt")
    assert p == pytest.approx(KNOWN)
    model_fit.write_parameters(tmp_path / "again.txt", p, "copy")
    assert model_fit.read_parameters(tmp_path / "again.txt") == p


def test_parameter_file_with_a_missing_line_fails():
    with pytest.raises(MeasureError, match="width_ps_6"):
        model_fit.read_parameters(CASES / "model_params_missing.txt")


def test_parameter_file_with_a_garbled_value_fails():
    with pytest.raises(MeasureError, match="non-numeric"):
        model_fit.read_parameters(CASES / "model_params_garbled.txt")


# Bench figures

def test_worst_error_either_order():
    spice = [500.0, 1000.0]
    assert model_bench.worst_error_pct([505.0, 970.0], spice) == pytest.approx(3.0)
    assert model_bench.worst_error_pct([970.0, 505.0], spice[::-1]) == pytest.approx(3.0)
    assert model_bench.worst_error_pct([485.0, 1010.0], spice) == pytest.approx(3.0)


def test_worst_error_needs_equal_lists():
    with pytest.raises(MeasureError):
        model_bench.worst_error_pct([500.0], [500.0, 600.0])


def test_model_log_frequencies():
    lines = [f"ck 0 {1000 + 2000 * n:.3f}" for n in range(6)] + [f"ck 1 {12000 + 1250 * n:.3f}" for n in range(8)]
    mhz = model_bench.frequencies_from_log("\n".join(["noise line"] + lines), 2)
    assert mhz == pytest.approx([500.0, 800.0])


def test_model_log_with_too_few_edges_fails():
    with pytest.raises(MeasureError, match="setting 1"):
        model_bench.frequencies_from_log("ck 0 1000\nck 0 2000\nck 0 3000\nck 0 4000\nck 1 5000", 2)


def test_pulse_setting_nearest_mid_range():
    code, vctrl = model_bench.pick_pulse_setting(KNOWN, 1.2, target=930.0)
    assert model_fit.model_frequency(vctrl, code, KNOWN) == pytest.approx(930.0, rel=1e-6)
    others = []
    for other in range(8):
        if model_fit.model_frequency(0.2, other, KNOWN) <= 930.0 <= model_fit.model_frequency(1.0, other, KNOWN):
            others.append(other)
    assert code in others and len(others) > 1


# The SystemVerilog model in Icarus

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")


def icarus(tmp_path, parameters, settings, *extra):
    (tmp_path / "settings.txt").write_text("".join(f"{code} {vctrl}\n" for code, vctrl in settings))
    binary = tmp_path / "probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(model_bench.MODEL), str(model_bench.PROBE)], check=True)
    return subprocess.run(
        ["vvp", "-n", str(binary), f"+octophase_params={parameters}", "+settings=settings.txt", *extra],
        cwd=tmp_path, capture_output=True, text=True,
    )


@needs_icarus
def test_icarus_model_follows_the_fitted_equations(tmp_path):
    settings = [(0, 0.3), (3, 0.7), (7, 1.0), (5, 0.45)]
    ran = icarus(tmp_path, CASES / "model_params_known.txt", settings, "+edges=8")
    assert ran.returncode == 0, ran.stdout + ran.stderr
    mhz = model_bench.frequencies_from_log(ran.stdout, len(settings))
    expected = [model_fit.model_frequency(vctrl, code, KNOWN) for code, vctrl in settings]
    assert mhz == pytest.approx(expected, rel=1e-4)


@needs_icarus
def test_icarus_model_pulses_carry_the_offsets_and_widths(tmp_path):
    ran = icarus(tmp_path, CASES / "model_params_known.txt", [(1, 0.6)], "+edges=10", "+pulses")
    assert ran.returncode == 0, ran.stdout + ran.stderr
    rises = {k: [] for k in range(8)}
    falls = {k: [] for k in range(8)}
    for line in ran.stdout.splitlines():
        fields = line.split()
        if fields[0] in ("rise", "fall"):
            (rises if fields[0] == "rise" else falls)[int(fields[2])].append(float(fields[3]))
    period = 1e6 / model_fit.model_frequency(0.6, 1, KNOWN)
    start = rises[0][-3]
    for k in range(8):
        rise = min(r for r in rises[k] if r >= start - period / 16)
        fall = min(f for f in falls[k] if f > rise)
        assert rise - start == pytest.approx(k * period / 8 + OFFSETS[k], abs=0.01)
        width = WIDTHS[k] + (period - KNOWN["pulse_period_ps"]) / 8
        assert fall - rise == pytest.approx(width, abs=0.01)


@needs_icarus
@pytest.mark.parametrize("case", ["model_params_missing.txt", "model_params_garbled.txt"])
def test_icarus_model_stops_on_a_bad_parameter_file(tmp_path, case):
    ran = icarus(tmp_path, CASES / case, [(1, 0.6)], "+edges=4")
    assert ran.returncode != 0 or "FATAL" in ran.stdout + ran.stderr
    assert "ck 0" not in ran.stdout
