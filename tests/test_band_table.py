import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "meas"))
import band_table  # noqa: E402


def write_run(folder, corner, edges, extra=""):
    path = folder / corner / "post.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"f_low_b{band}_mhz = {low}\nf_high_b{band}_mhz = {high}" for band, (low, high) in edges.items()]
    path.write_text("\n".join(lines) + "\nperiods_min = 3\ncovered_pct = 100.000\n" + extra)
    return path


EDGES = {band: (200.0 + 100 * band, 500.0 + 150 * band) for band in range(8)}


def test_edges_read_back(tmp_path):
    path = write_run(tmp_path, "tt", EDGES)
    assert band_table.band_edges(path) == EDGES


def test_table_puts_each_corner_in_its_column(tmp_path):
    for scale, corner in enumerate(band_table.CORNERS, 1):
        write_run(tmp_path, corner, {band: (low * scale, high * scale) for band, (low, high) in EDGES.items()})
    assert band_table.main([str(tmp_path)]) == 0
    runs = {corner: band_table.band_edges(tmp_path / corner / "post.log") for corner in band_table.CORNERS}
    lines = band_table.table(runs)
    assert lines[0] == "| Band | tt | slow_hot | slow_cold | fast_cold |"
    assert lines[2] == "| 0 | 200 to 500 | 400 to 1000 | 600 to 1500 | 800 to 2000 |"
    assert lines[9].startswith("| 7 | 900 to 1550 | 1800 to 3100 |")


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda text: text.replace("f_high_b5_mhz = 1250.0\n", ""), "no f_high_b5_mhz"),
        (lambda text: text.replace("f_low_b2_mhz = 400.0", "f_low_b2_mhz = 4o0"), "not a number"),
        (lambda text: text.replace("f_low_b2_mhz = 400.0", "f_low_b2_mhz = nan"), "not a positive"),
        (lambda text: text.replace("f_high_b3_mhz = 950.0", "f_high_b3_mhz = 450.0"), "runs from 500.0 down"),
        (lambda text: text + "f_low_b1_mhz = 300.0\n", "given twice"),
    ],
)
def test_garbled_runs_fail(tmp_path, change, message):
    path = write_run(tmp_path, "tt", EDGES)
    path.write_text(change(path.read_text()))
    with pytest.raises(band_table.TableError, match=message):
        band_table.band_edges(path)


def test_missing_corner_fails(tmp_path):
    write_run(tmp_path, "tt", EDGES)
    assert band_table.main([str(tmp_path)]) == 1
