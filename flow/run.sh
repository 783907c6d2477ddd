#!/usr/bin/env bash
# Godwit-clock logic godwit_ctrl: the asap7 flow from RTL to GDS, the flow's DRC deck, routed
# timing at the slow and fast library corners (flow/sta.tcl) and routed power at the typical one
# (flow/power.tcl), into OUT (default build/flow)
#   flow/run.sh [OUT]      FLOW_CORES (default 2) cores
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=$(realpath -m "${1:-$root/build/flow}")
cores=${FLOW_CORES:-2}
: "${FLOW_HOME:?FLOW_HOME is not set (OpenROAD-flow-scripts)}"

# a fresh run: only the flow's own folders are removed
if [ -d "$out" ] && [ -n "$(ls -A "$out")" ] && [ ! -d "$out/logs" ]; then
  echo "flow/run.sh: $out holds no earlier flow run; not emptied" >&2
  exit 2
fi
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results"
mkdir -p "$out/objects"

# technology LEF with the V1 cut rules (config.mk's TECH_LEF)
python3 "$root/flow/tech_lef.py" "$FLOW_HOME/platforms/asap7/lef/asap7_tech_1x_201209.lef" \
  "$out/objects/godwit_tech.lef"

orfs() {
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" NUM_CORES="$cores" "$@"
}

orfs finish

# the deck asks for 8 threads: held to the flow's cores
cpus=$(python3 -c "import os; print(','.join(map(str, sorted(os.sched_getaffinity(0))[-$cores:])))")
orfs drc KLAYOUT_CMD="taskset -c $cpus $(command -v klayout)"

# the flow's make lvs fails as installed: not run

for corner in slow fast; do
  orfs run RUN_SCRIPT="$root/flow/sta.tcl" RUN_LOG_NAME_STEM="6_sta_$corner" STA_CORNER="$corner"
done
orfs run RUN_SCRIPT="$root/flow/power.tcl" RUN_LOG_NAME_STEM="6_power"
