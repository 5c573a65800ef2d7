#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-${FLOW_WORK:-$root/build/flow}}")
flow_home=${FLOW_HOME:-/opt/orfs/flow}
orfs=(make -C "$flow_home" --no-print-directory
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)

for tool in make openroad yosys klayout python3; do
  command -v "$tool" >/dev/null || { echo "flow: missing tool $tool" >&2; exit 1; }
done
[ -f "$flow_home/Makefile" ] || { echo "flow: no flow under $flow_home" >&2; exit 1; }

step() {
  local name=$1 log=$work/$1.log
  shift
  echo "flow: $name" >&2
  if ! "$@" >"$log" 2>&1; then
    tail -n 20 "$log" >&2
    echo "flow: $name failed, see $log" >&2
    exit 1
  fi
}

# folders and corners as the flow sets them
value() {
  "${orfs[@]}" -s "print-$1" | sed -n "s/^$1: //p" | sed 's/ *$//'
}
results=$(value RESULTS_DIR)
reports=$(value REPORTS_DIR)
logs=$(value LOG_DIR)
objects=$(value OBJECTS_DIR)
slow_libs=$(value SLOW_LIB_FILES)
fast_libs=$(value FAST_LIB_FILES)
for name in results reports logs objects slow_libs fast_libs; do
  [ -n "${!name}" ] || { echo "flow: the flow gives no $name" >&2; exit 1; }
done

# a fresh run every time, so no stale result is judged
rm -rf "$results" "$reports" "$logs" "$objects"
rm -f "$work"/*.log
mkdir -p "$work"

# synthesis to GDS, then the flow's KLayout deck; the flow's own lvs is left out
step orfs "${orfs[@]}" finish
step drc "${orfs[@]}" drc

# one corner a session
for corner in slow fast; do
  libs=${corner}_libs
  step "sta_$corner" env FINAL_ODB="$results/6_final.odb" FINAL_SPEF="$results/6_final.spef" \
    SDC_FILE="$root/flow/sbgr_trim.sdc" CORNER_LIBS="${!libs}" \
    openroad -no_init -threads 2 -exit "$root/flow/sta.tcl"
done
step antenna env FINAL_ODB="$results/6_final.odb" \
  openroad -no_init -threads 2 -exit "$root/flow/antenna.tcl"

python3 "$root/flow/figures.py" \
  --sta-slow "$work/sta_slow.log" --sta-fast "$work/sta_fast.log" \
  --route-log "$logs/5_2_route.log" --route-drc "$reports/5_route_drc.rpt" \
  --antenna "$work/antenna.log" --klayout-drc "$reports/6_drc.lyrdb"
