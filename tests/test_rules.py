"""Tests of the tie distance and wide-line spacing measures on layouts built at test time."""

import contextlib
import io
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
sys.path.insert(0, str(SCRIPT.parent))

import rules  # noqa: E402

ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK, CONT = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21), (6, 0)
METAL1, METAL2, METAL3, TOPMETAL2, IND = (8, 0), (10, 0), (30, 0), (134, 0), (27, 0)
RESOLUTION = 0.011
FIGURES = [
    "tie_distance_um", "tie_worst_x_um", "tie_worst_y_um", "nplus_area_um2", "ties", "ties_without_cont",
    "wide_spacing_m1", "wide_spacing_m2_m5", "wide_spacing_10um", "wide_spacing_tm2", "wide_spacing_violations",
]


def tie(x, y, size=1.0, contacted=True):
    shapes = [(ACTIV, (x, y, x + size, y + size)), (PSD, (x - 0.1, y - 0.1, x + size + 0.1, y + size + 0.1))]
    if contacted:
        middle_x, middle_y = x + size / 2, y + size / 2
        shapes.append((CONT, (middle_x - 0.08, middle_y - 0.08, middle_x + 0.08, middle_y + 0.08)))
    return shapes


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


# N+ and a tie that every spacing case needs
BASE = nplus(-50, -50, -49, -49) + tie(-47, -50)
STRAP = [(METAL1, (-50, -40, -49, -39))]


def write(path, shapes, cell="core", extra_top=False):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    if extra_top:
        layout.create_cell("spare")
    layout.write(str(path))
    return path


def measure(tmp_path, shapes, *options):
    gds = write(tmp_path / "case.gds", shapes)
    report = tmp_path / "report.txt"
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        code = rules.main([str(gds), "--report", str(report), *options])
    assert code == 0, errors.getvalue()
    found = {}
    for line in output.getvalue().splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found, report.read_text().splitlines()


def tie_distance(tmp_path, shapes):
    found, _ = measure(tmp_path, shapes + STRAP)
    return found["tie_distance_um"]


def spacing(tmp_path, shapes):
    return measure(tmp_path, shapes + BASE + STRAP)


# Substrate tie distance

@pytest.mark.parametrize("gap", [10.0, 26.0])
def test_tie_distance_from_far_side_of_box(tmp_path, gap):
    distance = tie_distance(tmp_path, nplus(0, 0, 2, 1) + tie(gap, 0))
    assert gap <= distance <= gap + RESOLUTION


def test_tie_distance_worst_point_inside_an_edge(tmp_path):
    # Equal distance to both ties at (5, 1), the middle of the top edge
    shapes = nplus(0, 0, 10, 1) + tie(-3, -3) + tie(12, -3)
    found, _ = measure(tmp_path, shapes + STRAP)
    expected = math.sqrt(58)
    assert expected <= found["tie_distance_um"] <= expected + RESOLUTION
    assert found["tie_worst_x_um"] == pytest.approx(5.0, abs=0.05)
    assert found["tie_worst_y_um"] == pytest.approx(1.0, abs=0.05)


@pytest.mark.parametrize("order", ["near_first", "far_first"])
def test_tie_distance_uses_nearest_tie(tmp_path, order):
    near, far = tie(6, 0), tie(-9, 0)
    ties = near + far if order == "near_first" else far + near
    assert 6.0 <= tie_distance(tmp_path, nplus(0, 0, 1, 1) + ties) <= 6.0 + RESOLUTION


@pytest.mark.parametrize("order", ["near_first", "far_first"])
def test_tie_distance_takes_worst_area(tmp_path, order):
    near, far = nplus(3, 0, 4, 1), nplus(-13, 0, -12, 1)
    areas = near + far if order == "near_first" else far + near
    assert 13.0 <= tie_distance(tmp_path, areas + tie(0, 0)) <= 13.0 + RESOLUTION


@pytest.mark.parametrize("well", [NWELL, PWELL_BLOCK])
def test_nplus_outside_pwell_not_counted(tmp_path, well):
    shapes = nplus(0, 0, 1, 1) + tie(4, 0) + nplus(40, 0, 41, 1)
    assert 4.0 <= tie_distance(tmp_path, shapes + [(well, (39, -1, 42, 2))]) <= 4.0 + RESOLUTION
    assert tie_distance(tmp_path, shapes) >= 35.0


def test_pplus_and_blocked_activ_not_counted_as_nplus(tmp_path):
    shapes = nplus(0, 0, 1, 1) + tie(4, 0) + nplus(30, 0, 31, 1) + nplus(-30, 0, -29, 1)
    shapes += [(PSD, (29.9, -0.1, 31.1, 1.1)), (NSD_BLOCK, (-30.1, -0.1, -28.9, 1.1))]
    assert 4.0 <= tie_distance(tmp_path, shapes) <= 4.0 + RESOLUTION


def test_tie_without_cont_ignored(tmp_path):
    shapes = nplus(0, 0, 1, 1) + tie(3, 0, contacted=False) + tie(15, 0)
    found, _ = measure(tmp_path, shapes + STRAP)
    assert 15.0 <= found["tie_distance_um"] <= 15.0 + RESOLUTION
    assert found["ties"] == 1
    assert found["ties_without_cont"] == 1


def test_tie_in_subcell_is_found(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top, child = layout.create_cell("core"), layout.create_cell("tap")
    for layer, box in tie(0, 0):
        child.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for layer, box in nplus(0, 0, 1, 1) + STRAP:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(7.0, 0.0)))
    gds = tmp_path / "hier.gds"
    layout.write(str(gds))
    result = subprocess.run([sys.executable, str(SCRIPT), str(gds)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    found = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(found) == FIGURES
    assert 7.0 <= float(found["tie_distance_um"]) <= 7.0 + RESOLUTION


# Wide-line spacing

def lines(layer, wide_width, gap, length=5.0, narrow_width=0.16, narrow_left=False, offset=0.0):
    wide = (layer, (0, 0, wide_width, 5.0))
    if narrow_left:
        narrow = (layer, (-gap - narrow_width, offset, -gap, offset + length))
    else:
        narrow = (layer, (wide_width + gap, offset, wide_width + gap + narrow_width, offset + length))
    return [wide, narrow]


@pytest.mark.parametrize("narrow_left", [False, True])
@pytest.mark.parametrize("wide_first", [False, True])
def test_metal1_wide_space_021_violates(tmp_path, narrow_left, wide_first):
    shapes = lines(METAL1, 0.5, 0.21, narrow_left=narrow_left)
    found, report = spacing(tmp_path, shapes if wide_first else shapes[::-1])
    assert found["wide_spacing_m1"] == 1
    assert found["wide_spacing_violations"] == 1
    assert len(report) == 1
    assert report[0].startswith("M1.e Metal1 ")
    left = -0.21 if narrow_left else 0.5
    assert f"({left:.3f}, 0.000)-({left + 0.21:.3f}, 5.000) um space 0.210 run 5.000" in report[0]


def test_metal1_wide_space_023_clean(tmp_path):
    found, report = spacing(tmp_path, lines(METAL1, 0.5, 0.23))
    assert found["wide_spacing_violations"] == 0
    assert report == []


@pytest.mark.parametrize("length, count", [(0.9, 0), (1.1, 1)])
def test_metal1_parallel_run_above_1um(tmp_path, length, count):
    found, _ = spacing(tmp_path, lines(METAL1, 0.5, 0.21, length=length, offset=2.0))
    assert found["wide_spacing_m1"] == count


@pytest.mark.parametrize("width, count", [(0.3, 0), (0.31, 1)])
def test_metal1_width_above_03um(tmp_path, width, count):
    found, _ = spacing(tmp_path, lines(METAL1, width, 0.21))
    assert found["wide_spacing_m1"] == count


def test_metal1_two_wide_lines_count_once(tmp_path):
    found, report = spacing(tmp_path, lines(METAL1, 0.5, 0.2, narrow_width=0.5))
    assert found["wide_spacing_m1"] == 1
    assert len(report) == 1


def test_metal1_notch_of_one_shape_counts(tmp_path):
    shapes = lines(METAL1, 0.5, 0.2) + [(METAL1, (0, -1, 0.86, 0))]
    found, _ = spacing(tmp_path, shapes)
    assert found["wide_spacing_m1"] == 1


def test_narrow_part_of_a_line_is_not_wide(tmp_path):
    # Wide for 0.8 um only, then 0.16 um wide beside the neighbour
    shapes = [(METAL1, (0, 0, 0.5, 0.8)), (METAL1, (0.34, 0, 0.5, 5)), (METAL1, (0.71, 0, 0.87, 5))]
    found, _ = spacing(tmp_path, shapes)
    assert found["wide_spacing_m1"] == 0


@pytest.mark.parametrize("narrow_left", [False, True])
@pytest.mark.parametrize("gap, count", [(0.23, 1), (0.25, 0)])
def test_metal3_wide_space(tmp_path, narrow_left, gap, count):
    found, report = spacing(tmp_path, lines(METAL3, 0.5, gap, narrow_width=0.2, narrow_left=narrow_left))
    assert found["wide_spacing_m2_m5"] == count
    assert found["wide_spacing_m1"] == 0
    assert all(line.startswith("Mn.e Metal3 ") for line in report)


@pytest.mark.parametrize("name, layer", [("Metal2", METAL2), ("Metal4", (50, 0)), ("Metal5", (67, 0))])
def test_other_metals_wide_space(tmp_path, name, layer):
    found, report = spacing(tmp_path, lines(layer, 0.5, 0.23, narrow_width=0.2))
    assert found["wide_spacing_m2_m5"] == 1
    assert report[0].startswith(f"Mn.e {name} ")


@pytest.mark.parametrize("length, count", [(0.9, 0), (1.1, 1)])
def test_metal3_parallel_run_above_1um(tmp_path, length, count):
    found, _ = spacing(tmp_path, lines(METAL3, 0.5, 0.23, length=length, narrow_width=0.2, offset=2.0))
    assert found["wide_spacing_m2_m5"] == count


def test_line_hidden_behind_a_nearer_line_not_counted(tmp_path):
    shapes = lines(METAL1, 0.5, 0.02, length=4.0) + [(METAL1, (0.7, 0.5, 0.86, 3.5))]
    found, report = spacing(tmp_path, shapes)
    assert found["wide_spacing_m1"] == 1
    assert "space 0.020 run 4.000" in report[0]


def test_width_threshold_differs_between_metal1_and_metal2(tmp_path):
    # 0.35 um is wide on Metal1 (above 0.3) but not on Metal2 (not above 0.39)
    metal1, _ = spacing(tmp_path, lines(METAL1, 0.35, 0.21))
    metal2, _ = spacing(tmp_path, lines(METAL2, 0.35, 0.21, narrow_width=0.2))
    assert metal1["wide_spacing_m1"] == 1
    assert metal2["wide_spacing_m2_m5"] == 0


def big_block(layer, gap, length=11.0, narrow_left=False):
    block = (layer, (0, 0, 12, 12))
    if narrow_left:
        return [block, (layer, (-gap - 0.3, 0.5, -gap, 0.5 + length))]
    return [(layer, (12 + gap, 0.5, 12 + gap + 0.3, 0.5 + length)), block]


@pytest.mark.parametrize("narrow_left", [False, True])
@pytest.mark.parametrize("layer", [METAL1, METAL2])
@pytest.mark.parametrize("gap, count", [(0.5, 1), (0.7, 0)])
def test_10um_wide_space(tmp_path, narrow_left, layer, gap, count):
    found, report = spacing(tmp_path, big_block(layer, gap, narrow_left=narrow_left))
    assert found["wide_spacing_10um"] == count
    assert found["wide_spacing_violations"] == count
    assert all(line.startswith("M1.f/Mn.f ") for line in report)


def test_10um_rule_needs_run_above_10um(tmp_path):
    found, _ = spacing(tmp_path, big_block(METAL2, 0.5, length=9.0))
    assert found["wide_spacing_10um"] == 0


def tm2_lines(gap, length=60.0, narrow_left=False):
    wide = (TOPMETAL2, (0, 0, 6, 60))
    if narrow_left:
        return [wide, (TOPMETAL2, (-gap - 2, 0, -gap, length))]
    return [(TOPMETAL2, (6 + gap, 0, 8 + gap, length)), wide]


@pytest.mark.parametrize("narrow_left", [False, True])
@pytest.mark.parametrize("gap, count", [(4.5, 1), (5.5, 0)])
def test_topmetal2_wide_space(tmp_path, narrow_left, gap, count):
    found, report = spacing(tmp_path, tm2_lines(gap, narrow_left=narrow_left))
    assert found["wide_spacing_tm2"] == count
    assert found["wide_spacing_violations"] == count
    assert all(line.startswith("TM2.bR TopMetal2 ") for line in report)


def test_topmetal2_run_and_inductor(tmp_path):
    short, _ = spacing(tmp_path, tm2_lines(4.5, length=40.0))
    inductor, _ = spacing(tmp_path, tm2_lines(4.5) + [(IND, (-1, -1, 7, 61))])
    assert short["wide_spacing_tm2"] == 0
    assert inductor["wide_spacing_tm2"] == 0


def test_topmetal2_gap_not_counted_on_metal1(tmp_path):
    shapes = [(METAL1 if layer == TOPMETAL2 else layer, box) for layer, box in tm2_lines(4.5)]
    found, _ = spacing(tmp_path, shapes)
    assert found["wide_spacing_violations"] == 0


def test_non_manhattan_metal_fails(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    for layer, box in BASE + STRAP:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    top.shapes(layout.layer(*METAL2)).insert(db.DPolygon([db.DPoint(0, 0), db.DPoint(1, 1), db.DPoint(1, 0)]))
    gds = tmp_path / "angle.gds"
    layout.write(str(gds))
    result = run_script(gds)
    assert result.returncode != 0
    assert "Metal2 has a non-Manhattan edge" in result.stderr


def test_layers_match_kit_layer_table():
    table = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    kit = {}
    for entry in re.findall(r"<properties>(.*?)</properties>", table.read_text(), re.S):
        name, source = re.search(r"<name>(.*?)</name>", entry), re.search(r"<source>(\d+)/(\d+)", entry)
        if name and source:
            kit[name.group(1)] = (int(source.group(1)), int(source.group(2)))
    ours = {"Activ.drawing": rules.ACTIV, "pSD.drawing": rules.PSD, "nSD.block": rules.NSD_BLOCK,
            "NWell.drawing": rules.NWELL, "PWell.block": rules.PWELL_BLOCK, "Cont.drawing": rules.CONT,
            "IND.drawing": rules.IND}
    ours.update({f"{name}.drawing": layer for name, layer in rules.METALS.items()})
    assert {name: kit.get(name) for name in ours} == ours


# Inputs that must fail

def run_script(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert result.stdout == ""


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x13\x37 not a layout at all\n" * 10)
    result = run_script(garbled)
    assert result.returncode != 0
    assert "not a GDS file" in result.stderr


def test_truncated_gds_fails(tmp_path):
    whole = write(tmp_path / "whole.gds", BASE + STRAP).read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole[:len(whole) // 2])
    result = run_script(cut)
    assert result.returncode != 0
    assert "cannot read GDS" in result.stderr


def test_missing_cell_fails(tmp_path):
    gds = write(tmp_path / "case.gds", BASE + STRAP)
    assert run_script(gds, "--cell", "core").returncode == 0
    result = run_script(gds, "--cell", "nocell")
    assert result.returncode != 0
    assert "no cell nocell" in result.stderr


def test_two_top_cells_need_a_name(tmp_path):
    gds = write(tmp_path / "case.gds", BASE + STRAP, extra_top=True)
    result = run_script(gds)
    assert result.returncode != 0
    assert "2 top cells" in result.stderr
    assert run_script(gds, "--cell", "core").returncode == 0


def test_no_nplus_fails(tmp_path):
    result = run_script(write(tmp_path / "case.gds", tie(0, 0) + STRAP))
    assert result.returncode != 0
    assert "no N+ Activ" in result.stderr


def test_nplus_without_tie_fails(tmp_path):
    result = run_script(write(tmp_path / "case.gds", nplus(0, 0, 1, 1) + tie(5, 0, contacted=False) + STRAP))
    assert result.returncode != 0
    assert "no contacted substrate tie" in result.stderr


def test_no_metal1_fails(tmp_path):
    result = run_script(write(tmp_path / "case.gds", BASE))
    assert result.returncode != 0
    assert "no Metal1" in result.stderr


# Limits of --check

def check(tmp_path, shapes):
    gds = write(tmp_path / "check.gds", shapes + STRAP)
    return run_script(gds, "--check")


def test_check_passes_tie_inside_limit(tmp_path):
    result = check(tmp_path, nplus(0, 0, 1, 1) + tie(19.5, 0))
    assert result.returncode == 0, result.stderr


def test_check_fails_tie_beyond_limit(tmp_path):
    result = check(tmp_path, nplus(0, 0, 1, 1) + tie(21.5, 0))
    assert result.returncode == 1
    assert "tie distance" in result.stderr


def test_check_fails_spacing_violation(tmp_path):
    result = check(tmp_path, BASE + [(METAL1, (0, 0, 0.5, 5.0)), (METAL1, (0.71, 0, 0.87, 5.0))])
    assert result.returncode == 1
    assert "wide-line spacing" in result.stderr


# Cell named by the netlist

def test_netlist_names_the_cell(tmp_path):
    gds = write(tmp_path / "two.gds", BASE + STRAP, extra_top=True)
    netlist = tmp_path / "core.spice"
    netlist.write_text("* extracted\n.subckt core VDD VSS\n.ends core\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(gds), "--netlist", str(netlist)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "tie_distance_um = " in result.stdout


@pytest.mark.parametrize("text", [None, "* no subcircuit here\nR1 a b 1k\n", ".subckt other A B\n.ends\n"])
def test_netlist_missing_or_unlike_fails(tmp_path, text):
    gds = write(tmp_path / "case.gds", BASE + STRAP)
    netlist = tmp_path / "core.spice"
    if text is not None:
        netlist.write_text(text)
    result = subprocess.run([sys.executable, str(SCRIPT), str(gds), "--netlist", str(netlist)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
