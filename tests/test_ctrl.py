"""Tests of the order monitor's flow figures, bench figures and SPICE netlist writer."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "meas"))
sys.path.insert(0, str(ROOT / "flow" / "ctrl"))

import ctrl_bench  # noqa: E402
import ctrl_flow  # noqa: E402
import spice_netlist  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
KIT_SPICE = KIT / "spice" / "sg13g2_stdcell.spice"
KIT_LIBERTY = KIT / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"


def case(name):
    return str(CASES / name)


def run(script, *args):
    return subprocess.run([sys.executable, str(script), *args], cwd=ROOT, capture_output=True, text=True)


# Flow figures

def test_slack_takes_setup_when_worse():
    assert ctrl_flow.worst_slack(case("ctrl_sta_setup_worse.log")) == -0.2848


def test_slack_takes_hold_when_worse():
    assert ctrl_flow.worst_slack(case("ctrl_sta_hold_worse.log")) == -0.045


@pytest.mark.parametrize("name", ["ctrl_sta_no_hold.log", "ctrl_sta_not_number.log",
                                  "ctrl_sta_untimed.log", "ctrl_sta_absent.log"])
def test_slack_refuses_a_bad_log(name):
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.worst_slack(case(name))


def test_drc_counts_each_violation():
    assert ctrl_flow.drc_violations(case("ctrl_drc_clean.rpt")) == 0
    assert ctrl_flow.drc_violations(case("ctrl_drc_two.rpt")) == 2


def test_drc_refuses_text_without_entries():
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.drc_violations(case("ctrl_drc_garbled.rpt"))


def test_antenna_reads_net_violations():
    assert ctrl_flow.antenna_violations(case("ctrl_antenna_three.log")) == 3
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.antenna_violations(case("ctrl_antenna_missing.log"))


def test_flow_figures_from_the_command_line():
    result = run(ROOT / "meas" / "ctrl_flow.py", "--drc", case("ctrl_drc_two.rpt"),
                 "--antenna", case("ctrl_antenna_three.log"),
                 "--slow", case("ctrl_sta_setup_worse.log"), "--fast", case("ctrl_sta_hold_worse.log"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["violations = 5", "slack_slow_ns = -0.2848", "slack_fast_ns = -0.0450"]


def test_flow_command_fails_on_a_missing_log():
    result = run(ROOT / "meas" / "ctrl_flow.py", "--drc", case("ctrl_drc_clean.rpt"),
                 "--antenna", case("ctrl_antenna_three.log"),
                 "--slow", case("ctrl_sta_setup_worse.log"), "--fast", case("ctrl_sta_absent.log"))
    assert result.returncode == 1
    assert result.stdout == ""


# Bench figures

def test_bench_sums_its_runs():
    result = run(ROOT / "meas" / "ctrl_bench.py", "--bench", case("ctrl_bench_pass.log"), case("ctrl_bench_seven.log"),
                 "--reset", case("ctrl_reset_two.log"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 7", "unknown_outputs = 2"]


@pytest.mark.parametrize("name", ["ctrl_bench_crashed.log", "ctrl_bench_not_count.log", "ctrl_bench_absent.log"])
def test_bench_refuses_a_run_without_its_count(name):
    with pytest.raises(ctrl_bench.BenchError):
        ctrl_bench.count(case(name), "failures")
    result = run(ROOT / "meas" / "ctrl_bench.py", "--bench", case(name), "--reset", case("ctrl_reset_two.log"))
    assert result.returncode == 1
    assert result.stdout == ""


# SPICE netlist

def subckt(name):
    module = spice_netlist.read_module(case(name), "top")
    return spice_netlist.write_subckt(module, "top", spice_netlist.kit_pins(KIT_SPICE),
                                      spice_netlist.kit_outputs(KIT_LIBERTY))


def test_netlist_follows_the_kit_pin_order():
    assert subckt("ctrl_netlist_cells.json") == [
        ".subckt top VDD VSS CK D R Y",
        "X1 stage_0 nc_1_Q_N CK D R VDD VSS sg13g2_dfrbp_1",
        "X2 Y stage_0 stage_1 VDD VSS sg13g2_nor2b_1",
        ".ends top",
    ]


def test_netlist_names_hidden_nets_by_number():
    assert subckt("ctrl_netlist_hidden_net.json")[2] == "X2 stage_1 stage_0 n8 VDD VSS sg13g2_nor2b_1"


@pytest.mark.parametrize("name", ["ctrl_netlist_constant.json", "ctrl_netlist_open_input.json",
                                  "ctrl_netlist_unknown_cell.json", "ctrl_netlist_absent.json"])
def test_netlist_refuses_what_it_cannot_write(name):
    with pytest.raises(spice_netlist.NetlistError):
        subckt(name)
