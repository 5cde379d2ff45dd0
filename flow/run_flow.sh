#!/usr/bin/env bash
# Two-channel control through the stock ORFS flow on sky130hd, from a clean build/flow/orfs
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"
for tool in make yosys openroad klayout; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool"; exit 1; }
done

root=$PWD
work=$root/build/flow/orfs
rm -rf "$work"
mkdir -p "$work"

# Make runs inside the work folder, so nothing the tools drop lands in the project.
# The stock flow's steps are not safe to run in parallel, so a parent make's -j and
# jobserver must not reach it.
unset MAKEFLAGS MFLAGS MAKELEVEL
start=$SECONDS
make -C "$work" -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
  "${@:-finish}"

# Some steps log an error and still exit 0.
logs=$work/logs/sky130hd/gavrel_pingpong/base
if grep -l '^\[ERROR' "$logs"/*.log; then
  echo "flow: error lines in the logs above"
  exit 1
fi
echo "flow: finished in $((SECONDS - start)) s"
