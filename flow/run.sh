#!/usr/bin/env bash
# Control logic through the stock OpenROAD flow
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)

# check the run folder and the flow
[ $# -eq 1 ] || { echo "usage: flow/run.sh RUN_FOLDER" >&2; exit 2; }
mkdir -p "$1"
folder=$(cd "$1" && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
[ -f "$flow_home/Makefile" ] || { echo "no OpenROAD flow at $flow_home: set FLOW_HOME" >&2; exit 1; }

# Start from an empty folder, because make would keep an earlier run's results.
rm -rf "$folder/logs" "$folder/objects" "$folder/reports" "$folder/results"

# The flow's make lvs fails as installed, so the run stops at the finished layout and has no LVS.
echo "running the flow into $folder"
make -C "$flow_home" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$folder" FLOW_HOME="$flow_home" NUM_CORES=2 finish

# check the layout
for view in 6_final.odb 6_final.gds; do
  [ -s "$folder/results/ihp-sg13g2/biar_logic/base/$view" ] || { echo "the flow wrote no $view" >&2; exit 1; }
done
echo "finished: $folder/results/ihp-sg13g2/biar_logic/base/6_final.gds"
