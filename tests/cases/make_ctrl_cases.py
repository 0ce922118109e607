"""Generates the ctrl_* cases in this folder: order-monitor logs, reports and netlists."""

import json
from pathlib import Path

HERE = Path(__file__).resolve().parent

STA_HEADER = """OpenROAD 26Q2
[INFO ORD-0030] Using 1 thread(s).
Startpoint: sample (rising edge-triggered flip-flop clocked by CK)
Endpoint: run[0] (rising edge-triggered flip-flop clocked by CK)
                                    -0.2848   slack (VIOLATED)
"""


def sta(setup, hold):
    lines = []
    if setup is not None:
        lines.append(f"worst slack max {setup}")
    if hold is not None:
        lines.append(f"worst slack min {hold}")
    return STA_HEADER + "\n".join(lines) + "\n"


def violation(kind, net):
    return (f"violation type: {kind}\n\tsrcs: net:{net} \n"
            "\tbbox = ( 30.1, 40.2 ) - ( 30.5, 40.6 ) on Layer Metal2\n")


def antenna(nets):
    return (f"[INFO ORD-0030] Using 1 thread(s).\n[INFO ANT-0002] Found {nets} net violations.\n"
            f"[INFO ANT-0001] Found {nets} pin violations.\n")


def bench_log(line):
    return f"ctrl_bench: band 0 at 0.2 V: READY rose on CK edge 9 at 38619.4 ps\n{line}" \
           "benches/ctrl_bench.sv:200: $finish called at 246179200 (1fs)\n"


def netlist(cells):
    ports = {"CK": {"direction": "input", "bits": [2]}, "D": {"direction": "input", "bits": [3]},
             "R": {"direction": "input", "bits": [4]}, "Y": {"direction": "output", "bits": [5]}}
    netnames = {"CK": {"hide_name": 0, "bits": [2]}, "D": {"hide_name": 0, "bits": [3]},
                "R": {"hide_name": 0, "bits": [4]}, "Y": {"hide_name": 0, "bits": [5]},
                "stage": {"hide_name": 0, "bits": [6, 7]}}
    module = {"ports": ports, "cells": cells, "netnames": netnames}
    return json.dumps({"modules": {"top": module}}, indent=1) + "\n"


def cell(kind, connections):
    return {"hide_name": 1, "type": kind, "connections": connections}


FLOP = cell("sg13g2_dfrbp_1", {"CLK": [2], "D": [3], "RESET_B": [4], "Q": [6]})
GATE = cell("sg13g2_nor2b_1", {"A": [6], "B_N": [7], "Y": [5]})
LOOSE = cell("sg13g2_nor2b_1", {"A": [6], "B_N": [8], "Y": [7]})

CASES = {
    # OpenSTA logs, the worst of setup and hold both ways round
    "ctrl_sta_setup_worse.log": sta("-0.2848", "0.0270"),
    "ctrl_sta_hold_worse.log": sta("0.1100", "-0.0450"),
    "ctrl_sta_no_hold.log": sta("0.1100", None),
    "ctrl_sta_not_number.log": sta("-0.2848", "n/a"),
    "ctrl_sta_untimed.log": sta("1e+30", "1e+30"),
    # router DRC reports and antenna logs
    "ctrl_drc_clean.rpt": "",
    "ctrl_drc_two.rpt": violation("Short", "LATE") + violation("EOL", "run[2]"),
    "ctrl_drc_garbled.rpt": "detailed route report, truncated\n",
    "ctrl_antenna_three.log": antenna(3),
    "ctrl_antenna_missing.log": "[INFO ORD-0030] Using 1 thread(s).\nError: no routing\n",
    # Icarus logs
    "ctrl_bench_pass.log": bench_log("failures = 0\n"),
    "ctrl_bench_seven.log": bench_log("failures = 7\n"),
    "ctrl_bench_crashed.log": bench_log(""),
    "ctrl_bench_not_count.log": bench_log("failures = -1\n"),
    "ctrl_reset_two.log": "ctrl_reset: 3116 looks, 36 CK edges\nunknown_outputs = 2\n",
    # Yosys netlists of kit cells
    "ctrl_netlist_cells.json": netlist({"flop": FLOP, "gate": GATE}),
    "ctrl_netlist_constant.json": netlist({"flop": cell("sg13g2_dfrbp_1", {**FLOP["connections"], "D": ["1"]})}),
    "ctrl_netlist_open_input.json": netlist({"gate": cell("sg13g2_nor2b_1", {"A": [6], "Y": [5]})}),
    "ctrl_netlist_unknown_cell.json": netlist({"flop": cell("nokit_dff_1", FLOP["connections"])}),
    "ctrl_netlist_hidden_net.json": netlist({"flop": FLOP, "loose": LOOSE}),
}


def main():
    for name, text in CASES.items():
        (HERE / name).write_text(text)


if __name__ == "__main__":
    main()
