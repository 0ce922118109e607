#!/usr/bin/env bash
# Order monitor through the stock ORFS flow, then OpenSTA at each corner
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/ctrl}/flow")
results=$work/results/ihp-sg13g2/octophase_ctrl/base
reports=$work/reports/ihp-sg13g2/octophase_ctrl/base
libs=$FLOW_HOME/platforms/ihp-sg13g2/lib
export CTRL_RESULTS=$results CTRL_SDC=$root/flow/ctrl/constraint.sdc

rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)

# stock flow on one thread
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/ctrl/config.mk" \
    WORK_HOME="$work" NUM_CORES=1 > "$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  echo "run.sh: the stock flow failed, log in $work/flow.log" >&2
  exit 1
fi

# antennas and timing, one corner loaded a session
openroad -no_init -exit -threads 1 "$root/flow/ctrl/antenna.tcl" > "$work/antenna.log" 2>&1
CTRL_LIB=$libs/sg13g2_stdcell_slow_1p08V_125C.lib \
  openroad -no_init -exit -threads 1 "$root/flow/ctrl/sta.tcl" > "$work/sta_slow.log" 2>&1
CTRL_LIB=$libs/sg13g2_stdcell_fast_1p32V_m40C.lib \
  openroad -no_init -exit -threads 1 "$root/flow/ctrl/sta.tcl" > "$work/sta_fast.log" 2>&1

python3 "$root/meas/ctrl_flow.py" --drc "$reports/5_route_drc.rpt" --antenna "$work/antenna.log" \
  --slow "$work/sta_slow.log" --fast "$work/sta_fast.log"
echo "flow_time_s = $(( $(date +%s) - start ))"
