"""Tests of the datasheet plot scripts on synthetic run folders and tables."""

import shutil
import struct
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
MEAS = ROOT / "meas"
sys.path.insert(0, str(MEAS))

import edges  # noqa: E402
import plot_mismatch  # noqa: E402
import plot_tuning  # noqa: E402
import runs  # noqa: E402


def run(script, *args):
    return subprocess.run([sys.executable, str(MEAS / script), *args], cwd=ROOT, capture_output=True, text=True)


def run_folder(parent, name, record=None, target="kvco.txt", vdd=1.2):
    folder = parent / name
    folder.mkdir()
    (folder / "run.sp").write_text(f"* copy of a run deck\n.param vdd={vdd}\n.end\n")
    if record:
        shutil.copy(CASES / record, folder / target)
    return folder


def png_size(path):
    with open(path, "rb") as file:
        head = file.read(24)
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


def assert_failed(result, fragment):
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert fragment in result.stderr


# Configuration

def test_corners_and_limits_come_from_the_configuration():
    assert runs.corners() == ["tt", "slow_hot", "slow_cold", "fast_cold"]
    assert runs.limit("spacing_mismatch", "max") == 3
    assert runs.limit("hd3_rejection", "min") == 35
    assert runs.post_periods("pulse930") == 4
    with pytest.raises(runs.RecordError, match="no row nokit_row"):
        runs.limit("nokit_row", "max")
    with pytest.raises(runs.RecordError, match="has no min"):
        runs.limit("spacing_mismatch", "min")


def test_supply_needs_a_param_line(tmp_path):
    folder = run_folder(tmp_path, "tt", vdd=1.08)
    assert runs.supply(folder) == 1.08
    (folder / "run.sp").write_text("* deck\n.end\n")
    with pytest.raises(runs.RecordError, match="no .param vdd"):
        runs.supply(folder)


# Tuning

def test_band_sweep_of_a_kvco_record(tmp_path):
    folder = run_folder(tmp_path, "tt_band_2", "wave_kvco_rising.txt")
    steps = plot_tuning.band_sweep(folder, 2)
    assert [volts for volts, _ in steps] == pytest.approx([0.2, 0.4, 0.6, 0.8, 1.0], abs=1e-6)
    assert [mhz for _, mhz in steps] == pytest.approx([500, 560, 630, 700, 760], rel=1e-4)


def test_band_sweep_checks_the_band_code(tmp_path):
    folder = run_folder(tmp_path, "tt_band_3", "wave_kvco_rising.txt")
    with pytest.raises(edges.MeasureError, match=r"band codes \[2\] in a run of band 3"):
        plot_tuning.band_sweep(folder, 3)


def test_tuning_plot_needs_every_corner_and_band(tmp_path):
    run_folder(tmp_path, "tt_band_2", "wave_kvco_rising.txt")
    result = run("plot_tuning.py", str(tmp_path), str(tmp_path / "tuning.png"))
    assert_failed(result, "no run folder")
    assert not (tmp_path / "tuning.png").exists()


# Mismatch

def mismatch_folders(parent):
    run_folder(parent, "tt", "wave_skew_p3.txt", "pulses.txt")
    run_folder(parent, "tt_sample_1", "wave_skew_p3.txt", "pulses.txt")
    run_folder(parent, "tt_sample_2", "wave_dead_p5.txt", "pulses.txt")
    run_folder(parent, "tt_sample_10")
    run_folder(parent, "tt_sample_3", "wave_late_p3.txt", "pulses.txt")


def test_mismatch_record_sorts_the_samples(tmp_path):
    mismatch_folders(tmp_path)
    record = plot_mismatch.read_record(tmp_path, 2)
    assert record.measured == ["tt_sample_1", "tt_sample_3"]
    assert record.short == ["tt_sample_2"]
    assert record.unfinished == ["tt_sample_10"]
    assert record.spacing_deg[0] == pytest.approx([0, 0, 2, -2, 0, 0, 0, 0], abs=1e-6)
    assert record.spacing_deg[1] == pytest.approx([0, 0, 1, -1, 0, 0, 0, 0], abs=1e-6)


def test_mismatch_plot_counts_the_samples(tmp_path):
    mismatch_folders(tmp_path)
    png = tmp_path / "mismatch.png"
    result = run("plot_mismatch.py", str(tmp_path), str(png))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        f"{png}: 2 samples measured",
        "1 samples with outputs missing, left out: tt_sample_2",
        "1 samples without a record, left out: tt_sample_10",
    ]
    assert png_size(png) == (700, 450)


def test_mismatch_plot_fails_on_a_garbled_record(tmp_path):
    mismatch_folders(tmp_path)
    run_folder(tmp_path, "tt_sample_4", "wave_nan.txt", "pulses.txt")
    result = run("plot_mismatch.py", str(tmp_path), str(tmp_path / "mismatch.png"))
    assert_failed(result, "non-finite value")


def test_mismatch_plot_fails_without_samples(tmp_path):
    run_folder(tmp_path, "tt", "wave_skew_p3.txt", "pulses.txt")
    result = run("plot_mismatch.py", str(tmp_path), str(tmp_path / "mismatch.png"))
    assert_failed(result, "no tt_sample_N folders")


# Harmonic rejection

def test_rejection_plot_of_a_sweep(tmp_path):
    png = tmp_path / "rejection.png"
    result = run("plot_rejection.py", "tests/cases/budget_sweep.csv", str(png))
    assert result.returncode == 0, result.stderr
    assert result.stdout == f"{png}: 10 rows, worst hr3_db 50.10\n"
    assert png_size(png) == (700, 450)


def test_rejection_plot_fails_on_a_bad_table(tmp_path):
    result = run("plot_rejection.py", "tests/cases/budget_nan.csv", str(tmp_path / "rejection.png"))
    assert_failed(result, "width2_ps is not finite")
