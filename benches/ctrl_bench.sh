#!/usr/bin/env bash
# Order monitor in Icarus: testbench and reset test on the RTL and on its kit-cell netlist
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/ctrl}/bench")
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
rm -rf "$work"
mkdir -p "$work"
cd "$root"

# kit-cell netlist, typical Liberty
CTRL_NETLIST_DIR=$work yosys -q -l "$work/netlist.log" -c flow/ctrl/netlist.tcl > /dev/null

# Icarus cannot read the kit models' specify blocks, so we simulate a copy
# without them, where the timing checks' delayed pins are the pins themselves.
sed -e '/^\s*specify\b/,/^\s*endspecify\b/d' -e 's/\bdelayed_\([A-Za-z0-9_]*\)/\1/g' \
  "$cells/sg13g2_stdcell.v" > "$work/sg13g2_stdcell_nospecify.v"

for design in rtl netlist; do
  if [ "$design" = rtl ]; then
    sources=(rtl/octophase_ctrl.sv)
  else
    sources=("$work/octophase_ctrl.v" "$work/sg13g2_stdcell_nospecify.v" "$cells/sg13g2_udp.v")
  fi
  for top in ctrl_bench ctrl_reset; do
    iverilog -g2012 -o "$work/$top.$design.vvp" -s "$top" \
      "benches/$top.sv" rtl/octophase_model.sv "${sources[@]}" > "$work/$top.$design.compile.log" 2>&1 \
      || { cat "$work/$top.$design.compile.log" >&2; exit 1; }
    vvp -n "$work/$top.$design.vvp" > "$work/$top.$design.log" 2>&1 \
      || { tail -n 20 "$work/$top.$design.log" >&2; exit 1; }
  done
done

python3 meas/ctrl_bench.py --bench "$work"/ctrl_bench.{rtl,netlist}.log --reset "$work"/ctrl_reset.{rtl,netlist}.log
