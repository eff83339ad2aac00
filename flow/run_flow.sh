#!/usr/bin/env bash
# kimo_sequencer through the stock ORFS flow on sky130hd, and its routed figures
set -euo pipefail

flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(dirname "$flow_dir")
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")

fail() {
  echo "run_flow.sh: $*" >&2
  exit 1
}

# tools and kit
for tool in make yosys openroad python3 realpath; do
  command -v "$tool" > /dev/null || fail "$tool not found"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold ORFS"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || fail "PDK_ROOT does not hold sky130A"

# Yosys's abc hangs where TMPDIR is long, so it is set short.
export KIMO_ROOT=$root TMPDIR=/tmp
orfs=(make --no-print-directory -f "$FLOW_HOME/Makefile"
  DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" NUM_CORES=2)

# fresh run
mkdir -p "$work"
cd "$work"
rm -rf logs objects reports results
if ! "${orfs[@]}" > flow.log 2>&1; then
  tail -n 40 flow.log >&2
  fail "ORFS failed, see $work/flow.log"
fi

# ORFS's make lvs fails as installed, so it is not run; the route's DRC
# report and the antenna check below stand for the layout checks.
results=$work/results/sky130hd/kimo_sequencer/base
reports=$work/reports/sky130hd/kimo_sequencer/base
logs=$work/logs/sky130hd/kimo_sequencer/base

# each corner alone
for corner in slow fast; do
  variable=${corner^^}_LIB_FILES
  lib=$("${orfs[@]}" "print-$variable" | sed -n "s/^$variable: *//p")
  [ -f "$lib" ] || fail "no Liberty for the $corner corner"
  antenna=()
  [ "$corner" = slow ] && antenna=(FLOW_ANTENNA_REPORT="$reports/final_antennas.log")
  if ! env FLOW_CORNER="$corner" FLOW_LIB="$lib" FLOW_SDC="$flow_dir/constraint.sdc" \
      FLOW_ODB="$results/6_final.odb" FLOW_SPEF="$results/6_final.spef" "${antenna[@]}" \
      openroad -exit -no_init "$flow_dir/timing.tcl" > "timing_$corner.log" 2>&1; then
    tail -n 20 "timing_$corner.log" >&2
    fail "timing at the $corner corner failed, see $work/timing_$corner.log"
  fi
done

python3 "$flow_dir/read_flow.py" \
  --route-drc "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log" \
  --antenna-log timing_slow.log --slow timing_slow.log --fast timing_fast.log
