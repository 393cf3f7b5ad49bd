#!/usr/bin/env bash
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: tb/rtl_reset.sh OUTDIR" >&2
  exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)
pdk_root=${PDK_ROOT:-/opt/pdk}
models=$pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
figures=(unknown_outputs unknown_samples reset_errors start_errors glitches releases early_starts standby_checks standby_errors)

fail() {
  echo "rtl_reset: $*" >&2
  exit 1
}

# Compiles and runs the test on one netlist. The log must end with every figure.
run_test() {
  local name=$1 sdf=$2
  shift 2
  iverilog -g2012 -Wall -Wno-timescale -gspecify -o "$out/$name.vvp" "$root/tb/rtl_reset_tb.sv" "$@" \
    > "$out/$name.compile.log" 2>&1 || { tail -20 "$out/$name.compile.log" >&2; fail "the $name test does not compile"; }
  (cd "$out" && vvp -n "$name.vvp" ${sdf:++sdf="$sdf"} > "$name.log" 2>&1) \
    || { tail -20 "$out/$name.log" >&2; fail "the $name test failed to run"; }
  if grep -q 'SDF ERROR' "$out/$name.log"; then
    fail "the $name test did not read its SDF, see $out/$name.log"
  fi
  for figure in "${figures[@]}"; do
    grep -Eq "^$figure = [0-9]+$" "$out/$name.log" || fail "the $name test printed no $figure, see $out/$name.log"
  done
}

value() {
  sed -n "s/^$2 = \([0-9]*\)$/\1/p" "$out/$1.log"
}

rm -f "$out"/{rtl,routed}{.vvp,.log,.compile.log} "$out/sg13g2_stdcell.v"

# RTL
run_test rtl "" "$root/rtl/sar_ctrl.sv" "$root/rtl/clock_gate.sv" "$root/rtl/decision_bit.sv"

# ROUTED NETLIST
# The flow runs in this bench's own folder. Icarus refuses the kit's ifnone
# paths, so they are taken out of a copy of the cell models.
"$root/flow/run_flow.sh" "$out/flow" > "$out/flow.log" 2>&1 \
  || { tail -20 "$out/flow.log" >&2; fail "the flow failed, see $out/flow.log"; }
sed '/^\s*ifnone\s*$/{N;d}' "$models/sg13g2_stdcell.v" > "$out/sg13g2_stdcell.v"
run_test routed "$out/flow/sar_ctrl_typ.sdf" "$out/flow/sar_ctrl_routed.v" "$out/sg13g2_stdcell.v" "$models/sg13g2_udp.v"

# FIGURES
# Errors are summed over both netlists. Releases are counted on each, and so are
# the early starts, which show that the releases near an edge reach both edges.
for figure in unknown_outputs unknown_samples reset_errors start_errors glitches standby_errors; do
  echo "$figure = $(( $(value rtl "$figure") + $(value routed "$figure") ))"
done
echo "releases = $(value rtl releases)"
echo "standby_checks = $(value rtl standby_checks)"
for name in rtl routed; do
  echo "unknown_outputs_$name = $(value $name unknown_outputs)"
  echo "early_starts_$name = $(value $name early_starts)"
done

# A start, reset state, glitch or standby error is a failed test even though only the
# unknown outputs have a row.
errors=0
for name in rtl routed; do
  for figure in start_errors reset_errors glitches standby_errors; do
    errors=$(( errors + $(value $name $figure) ))
  done
done
[ "$errors" -eq 0 ] || fail "$errors start, reset, glitch or standby errors, see $out/rtl.log and $out/routed.log"
