#!/usr/bin/env bash
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: flow/run_flow.sh OUTDIR" >&2
  exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
pdk_root=${PDK_ROOT:-/opt/pdk}
platform=$flow_home/platforms/ihp-sg13g2
models=$pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
results=$out/orfs/results/ihp-sg13g2/sar_ctrl/base
threads=2

fail() {
  echo "run_flow: $*" >&2
  exit 1
}

openroad_step() {
  local script=$1 log=$2
  shift 2
  env "$@" openroad -no_init -threads $threads -exit "$root/flow/$script" > "$log" 2>&1 \
    || { tail -20 "$log" >&2; fail "$script failed, see $log"; }
}

# STOCK FLOW
# WORK_HOME puts every result, log and object of the run under OUTDIR. Only this
# script's own files are cleared, because OUTDIR may hold others.
rm -rf "$out/orfs" "$out/activity"
rm -f "$out"/{orfs,timing_slow,timing_fast,checks,power,power_standby,power_slow,power_fast}.log \
  "$out"/timing_{slow,fast}.{setup,hold,check_setup,icg_setup,icg_hold} "$out"/{checks,power,power_standby,power_slow,power_fast,route_drc}.rpt "$out"/checks.rpt.antenna "$out"/sar_ctrl_routed.v "$out"/sar_ctrl_typ{,_sta}.sdf
make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out/orfs" NUM_CORES=$threads \
  OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)" > "$out/orfs.log" 2>&1 \
  || { tail -20 "$out/orfs.log" >&2; fail "the flow failed, see $out/orfs.log"; }
for file in 6_final.odb 6_final.v 6_final.spef; do
  [ -s "$results/$file" ] || fail "the flow left no $file"
done
cp "$results/6_final.v" "$out/sar_ctrl_routed.v"
cp "$out/orfs/reports/ihp-sg13g2/sar_ctrl/base/5_route_drc.rpt" "$out/route_drc.rpt" \
  || fail "the flow left no routing DRC report"

common=(FLOW_RESULTS="$results" FLOW_SDC="$root/flow/constraint.sdc")

# TIMING, ONE CORNER A SESSION
openroad_step timing.tcl "$out/timing_slow.log" "${common[@]}" \
  TIMING_LIB="$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib" TIMING_REPORT="$out/timing_slow"
openroad_step timing.tcl "$out/timing_fast.log" "${common[@]}" \
  TIMING_LIB="$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" TIMING_REPORT="$out/timing_fast"

# CHECKS AND TYPICAL SDF
typical_lib=$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib
openroad_step checks.tcl "$out/checks.log" "${common[@]}" \
  TIMING_LIB="$typical_lib" CHECKS_REPORT="$out/checks.rpt" CHECKS_SDF="$out/sar_ctrl_typ_sta.sdf"

python3 "$root/flow/icarus_sdf.py" "$out/sar_ctrl_typ_sta.sdf" "$out/sar_ctrl_typ.sdf" \
  || fail "the SDF of the routed block cannot be converted for Icarus"

# ACTIVITY OF THE ROUTED NETLIST
# Icarus refuses the kit's ifnone paths, so they are taken out of a copy.
mkdir -p "$out/activity"
sed '/^\s*ifnone\s*$/{N;d}' "$models/sg13g2_stdcell.v" > "$out/activity/sg13g2_stdcell.v"
iverilog -g2012 -gspecify -Wno-timescale -o "$out/activity/activity.vvp" "$root/tb/sar_ctrl_activity_tb.sv" \
  "$out/sar_ctrl_routed.v" "$out/activity/sg13g2_stdcell.v" "$models/sg13g2_udp.v" > "$out/activity/compile.log" 2>&1 \
  || { tail -20 "$out/activity/compile.log" >&2; fail "the activity run does not compile"; }
run_activity() {
  local run=$1
  shift
  (cd "$out/activity" && vvp -n activity.vvp +sdf="$out/sar_ctrl_typ.sdf" +vcd=$run.vcd "$@" > $run.log 2>&1) \
    || { tail -20 "$out/activity/$run.log" >&2; fail "the $run run failed"; }
  if grep -q 'SDF ERROR' "$out/activity/$run.log"; then
    fail "the $run run did not read its SDF, see $out/activity/$run.log"
  fi
}

# Four-antenna conversions, then standby with the clock running.
run_activity activity
run_activity standby +standby

# POWER AT TYPICAL
openroad_step power.tcl "$out/power.log" "${common[@]}" TIMING_LIB="$typical_lib" \
  ACTIVITY_VCD="$out/activity/activity.vcd" ACTIVITY_SCOPE=sar_ctrl_activity_tb/dut POWER_REPORT="$out/power.rpt"
openroad_step power.tcl "$out/power_standby.log" "${common[@]}" TIMING_LIB="$typical_lib" \
  ACTIVITY_VCD="$out/activity/standby.vcd" ACTIVITY_SCOPE=sar_ctrl_activity_tb/dut POWER_REPORT="$out/power_standby.rpt"

# POWER AT THE SLOW AND FAST CORNERS
# The same switching with the kit's slow (1.08 V) and fast (1.32 V) Liberty, for the figure of
# merit at the converter's corners.
openroad_step power.tcl "$out/power_slow.log" "${common[@]}" TIMING_LIB="$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib" \
  ACTIVITY_VCD="$out/activity/activity.vcd" ACTIVITY_SCOPE=sar_ctrl_activity_tb/dut POWER_REPORT="$out/power_slow.rpt"
openroad_step power.tcl "$out/power_fast.log" "${common[@]}" TIMING_LIB="$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" \
  ACTIVITY_VCD="$out/activity/activity.vcd" ACTIVITY_SCOPE=sar_ctrl_activity_tb/dut POWER_REPORT="$out/power_fast.rpt"

python3 "$root/flow/figures.py" "$out"
