#!/usr/bin/env bash
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: flow/run.sh FOLDER" >&2
  exit 2
fi
: "${FLOW_HOME:?FLOW_HOME must point at the flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"

flow_dir=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)

# The flow starts from synthesis every time, so a changed RTL or reset file
# never meets an old netlist.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" > "$work/flow.log" 2>&1 || {
  tail -n 30 "$work/flow.log" >&2
  echo "flow/run.sh: the flow failed, see $work/flow.log" >&2
  exit 1
}
