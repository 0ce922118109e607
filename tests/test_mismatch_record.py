"""Tests of the mismatch record's table on synthetic per-sample errors."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "verify"))

import mismatch  # noqa: E402
import mismatch_record  # noqa: E402

PERIOD = 1 / 930e6


def sample(name, spacing, duty, spacing_worst, duty_worst):
    return mismatch.Sample(name, 8, np.array(spacing, dtype=float), np.array(duty, dtype=float), PERIOD,
                           spacing_worst, duty_worst)


def samples():
    # Spacing errors of +-1 and +-2 degrees, so sigma is sqrt(2.5). Duty errors
    # of 0.2 % +- 0.4 %, so the mean is 0.2 and sigma 0.4.
    return [
        sample("tt_sample_1", [1, -1] * 4, [0.6, -0.2] * 4, 1.2, 0.7),
        sample("tt_sample_2", [2, -2] * 4, [-0.2, 0.6] * 4, 3.4, 1.6),
        mismatch.failed_sample("tt_sample_3", 6, "6 outputs ok"),
    ]


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_summary_of_known_errors(order):
    figures = mismatch_record.summary(samples()[order], 3.0, 1.5)
    assert figures["samples"] == 3
    assert figures["measured"] == 2
    assert figures["spacing"]["mean"] == pytest.approx(0.0, abs=1e-12)
    assert figures["spacing"]["sigma"] == pytest.approx(np.sqrt(2.5), rel=1e-12)
    assert figures["spacing"]["worst"] == pytest.approx(3.4)
    assert figures["spacing"]["over"] == 1
    assert figures["duty"]["mean"] == pytest.approx(0.2, abs=1e-12)
    assert figures["duty"]["sigma"] == pytest.approx(0.4, rel=1e-12)
    assert figures["duty"]["worst"] == pytest.approx(1.6)
    assert figures["duty"]["over"] == 1
    assert [one.name for one in figures["dead"]] == ["tt_sample_3"]
    assert figures["failed"] == 2


def test_failures_count_each_sample_once():
    # One sample over both limits, one over neither, one dead
    found = [
        sample("tt_sample_1", [0] * 8, [0] * 8, 3.01, 1.51),
        sample("tt_sample_2", [0] * 8, [0] * 8, 3.0, 1.5),
        mismatch.failed_sample("tt_sample_3", 0, "P0 gives no period", post_fails=True),
    ]
    figures = mismatch_record.summary(found, 3.0, 1.5)
    assert figures["spacing"]["over"] == 1
    assert figures["duty"]["over"] == 1
    assert figures["failed"] == 2


def test_table_rows():
    text = mismatch_record.table(samples(), 3.0, 1.5, "abc1234 with uncommitted changes")
    lines = text.splitlines()
    assert lines[2] == "| adjacent spacing error (deg) | 2 | 0.000 | 1.581 | 3.400 | 3 | 1 |"
    assert lines[3] == "| duty error (%) | 2 | 0.200 | 0.400 | 1.600 | 1.5 | 1 |"
    assert lines[4] == "| outputs_ok below 8 | 1 | | | | | 1 |"
    assert "Failed samples: 2 of 3" in text
    assert "tt_sample_3 (6)" in text
    assert "Commit abc1234 with uncommitted changes" in text


def test_table_without_a_measured_sample():
    found = [mismatch.failed_sample("tt_sample_1", 3, "3 outputs ok")]
    text = mismatch_record.table(found, 3.0, 1.5, "abc1234")
    assert "no sample measured" in text
    assert "Failed samples: 1 of 1" in text


def test_rms_refuses_missing_values():
    with pytest.raises(ValueError):
        mismatch.rms([1.0, np.nan])
    with pytest.raises(ValueError):
        mismatch.rms([])
