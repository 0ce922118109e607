"""Tests of the mismatch split's device groups, copies and table on synthetic inputs."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "verify"))

import mismatch  # noqa: E402
import mismatch_split  # noqa: E402

PERIOD = 1 / 930e6
CELL = """\
* cell: made-up stage
.subckt cell VDD VSS A Y
XMP1 Y A VDD VDD sg13_lv_pmos w=2u l=0.13u   $ pull-up
XMN1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
XR1 A r VSS rppd w=0.5u l=10u b=0 ; feed
XC1 Y VSS cparasitic c=1f
XU1 VDD VSS A Y other
.ends cell
"""
CONFIG = """\
include = "signoff/octophase.limits.toml"

[library]
cells = ["core", "cell"]

[[cell]]
name = "core"
layout = "build/layout/core.gds"
parasitics = "c"

[[bench]]
name = "pulse930"
"""


@pytest.fixture
def project(tmp_path, monkeypatch):
    (tmp_path / "ip").mkdir()
    (tmp_path / "ip" / "cell.spice").write_text(CELL)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "octophase.toml").write_text(CONFIG)
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "old.txt").write_text("build output\n")
    monkeypatch.setattr(mismatch_split, "ROOT", tmp_path)
    monkeypatch.setattr(mismatch_split, "SPLIT", tmp_path / "build" / "split")
    monkeypatch.setattr(mismatch_split, "GROUPS", {
        "pull_up": [("cell", "XMP*")],
        "rest": [("cell", "XMN*"), ("cell", "XR*")],
    })
    return tmp_path


def test_devices_and_groups(project):
    devices = mismatch_split.ip_devices(mismatch_split.ip_texts(project))
    mismatch_split.assign(devices)
    assert [(device.name, device.group) for device in devices] == [
        ("XMP1", "pull_up"), ("XMN1", "rest"), ("XR1", "rest")]


def test_copy_turns_off_every_other_group(project):
    texts = mismatch_split.ip_texts(project)
    devices = mismatch_split.ip_devices(texts)
    mismatch_split.assign(devices)
    copy, off = mismatch_split.make_copy("pull_up", texts, devices)
    lines = (copy / "ip" / "cell.spice").read_text().splitlines()
    assert lines[2] == "XMP1 Y A VDD VDD sg13_lv_pmos w=2u l=0.13u   $ pull-up"
    assert lines[3] == "XMN1 Y A VSS VSS sg13_lv_nmos mm_ok=0 w=1u l=0.13u"
    assert lines[4] == "XR1 A r VSS rppd mm_ok=0 w=0.5u l=10u b=0 ; feed"
    assert lines[5:7] == CELL.splitlines()[5:7]
    assert off == {("cell", "XMN1"), ("cell", "XR1")}
    assert not (copy / "build").exists()
    assert (project / "ip" / "cell.spice").read_text() == CELL


def test_all_keeps_the_circuit(project):
    texts = mismatch_split.ip_texts(project)
    devices = mismatch_split.ip_devices(texts)
    mismatch_split.assign(devices)
    copy, off = mismatch_split.make_copy(mismatch_split.ALL, texts, devices)
    assert (copy / "ip" / "cell.spice").read_text() == CELL
    assert off == set()


def test_copy_simulates_the_schematic_core(project):
    texts = mismatch_split.ip_texts(project)
    devices = mismatch_split.ip_devices(texts)
    mismatch_split.assign(devices)
    copy, _ = mismatch_split.make_copy("pull_up", texts, devices)
    config = (copy / "signoff" / "octophase.toml").read_text()
    assert "[[cell]]" not in config and "layout" not in config
    assert '[[bench]]\nname = "pulse930"' in config
    assert (project / "signoff" / "octophase.toml").read_text() == CONFIG


def test_copy_without_core_entry_fails(project):
    (project / "signoff" / "octophase.toml").write_text(CONFIG.replace('name = "core"', 'name = "bias"'))
    texts = mismatch_split.ip_texts(project)
    devices = mismatch_split.ip_devices(texts)
    mismatch_split.assign(devices)
    with pytest.raises(mismatch.RunError):
        mismatch_split.make_copy("pull_up", texts, devices)


def test_device_in_no_group_fails(project, monkeypatch):
    monkeypatch.setattr(mismatch_split, "GROUPS", {"pull_up": [("cell", "XMP*")], "rest": [("cell", "XMN*")]})
    devices = mismatch_split.ip_devices(mismatch_split.ip_texts(project))
    with pytest.raises(mismatch.RunError, match="XR1 is in no group"):
        mismatch_split.assign(devices)


def test_device_in_two_groups_fails(project, monkeypatch):
    groups = {"pull_up": [("cell", "XM*")], "rest": [("cell", "XMN*"), ("cell", "XR*")]}
    monkeypatch.setattr(mismatch_split, "GROUPS", groups)
    devices = mismatch_split.ip_devices(mismatch_split.ip_texts(project))
    with pytest.raises(mismatch.RunError, match="XMN1 is in pull_up, rest"):
        mismatch_split.assign(devices)


def test_stale_pattern_fails(project, monkeypatch):
    groups = dict(mismatch_split.GROUPS, gone=[("cell", "XQ*")])
    monkeypatch.setattr(mismatch_split, "GROUPS", groups)
    devices = mismatch_split.ip_devices(mismatch_split.ip_texts(project))
    with pytest.raises(mismatch.RunError, match="XQ. of gone matches no device"):
        mismatch_split.assign(devices)


def test_device_with_mm_ok_fails(project):
    (project / "ip" / "cell.spice").write_text(CELL.replace("w=1u", "w=1u mm_ok=1"))
    with pytest.raises(mismatch.RunError, match="XMN1 sets mm_ok already"):
        mismatch_split.ip_devices(mismatch_split.ip_texts(project))


def sample(spacing, duty, worst=1.0):
    return mismatch.Sample("tt_sample", 8, np.array(spacing, float), np.array(duty, float), PERIOD, worst, worst / 2)


def test_spread_is_taken_from_the_nominal_run():
    nominal = sample([0.1, -0.1] * 4, [0.3] * 8)
    found = [sample([1.1, -1.1] * 4, [0.5] * 8, 2.0), sample([-0.9, 0.9] * 4, [0.1] * 8, 3.0)]
    result = mismatch_split.spread(nominal, found)
    assert result["samples"] == 2
    assert result["spacing"] == pytest.approx(1.0, rel=1e-12)
    assert result["spacing_ps"] == pytest.approx(1e12 * PERIOD / 360, rel=1e-12)
    assert result["duty"] == pytest.approx(0.2, rel=1e-12)
    assert result["spacing_worst"] == 3.0
    assert result["duty_worst"] == 1.5


def row(spacing, spacing_ps, duty, spacing_worst, duty_worst):
    return {"samples": 4, "spacing": spacing, "spacing_ps": spacing_ps, "duty": duty,
            "spacing_worst": spacing_worst, "duty_worst": duty_worst}


def test_table_shares_and_sum():
    found = {
        "all": row(2.5, 7.5, 1.0, 5.0, 2.0),
        "ring": row(2.0, 6.0, 0.6, 4.0, 1.0),
        "latch": row(1.0, 3.0, 0.8, 2.0, 1.5),
    }
    lines = mismatch_split.table(found).splitlines()
    assert lines[2] == "| all | 4 | 2.500 | 7.50 |  | 1.000 |  | 5.000 | 2.000 |"
    assert lines[3] == "| ring | 4 | 2.000 | 6.00 | 80 % | 0.600 | 36 % | 4.000 | 1.000 |"
    assert lines[4] == "| latch | 4 | 1.000 | 3.00 | 20 % | 0.800 | 64 % | 2.000 | 1.500 |"
    assert lines[5] == f"| sum of groups | | {np.sqrt(5):.3f} | | | 1.000 | | | |"
