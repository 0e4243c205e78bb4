#!/usr/bin/env bash
# The sequencer (rtl/guash_seq.sv) through the kit's stock OpenROAD-flow-scripts in $FLOW_HOME on sky130hd:
# synthesis, floorplan, placement, clock tree, routing, final report and the flow's KLayout DRC, timed at
# the slow and fast corners with a 5 % derate (flow/config.mk, flow/constraint.sdc). Then prints
#   violations = N         routing DRC + antenna + DRC of the final GDS + max slew/cap/fanout violations
#                          + setup and hold violating endpoints
#   worst_slack_ns = X     worst setup or hold slack at the slow and fast corners
# from the flow's reports (scripts/flow_figures.py). Any failed step or unreadable report: exit non-zero,
# no figure. Everything the flow writes goes under $SIGNOFF_DIR (when signoff runs it) or build/flow_run/.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set (the stock OpenROAD-flow-scripts flow folder)}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no Makefile in FLOW_HOME=$FLOW_HOME" >&2; exit 1; }
for tool in openroad yosys klayout make python3; do
  command -v "$tool" >/dev/null 2>&1 || { echo "flow: required tool '$tool' is not on PATH" >&2; exit 1; }
done

work=${SIGNOFF_DIR:-$root/build/flow_run}/orfs
rm -rf "$work"
mkdir -p "$work/home"
# A clean HOME of the run's own: the tools may write settings there.
export HOME="$work/home"
# OpenROAD saves the flow's pictures through Qt, which wants a runtime folder of its own.
mkdir -m 700 "$work/xdg"
export XDG_RUNTIME_DIR="$work/xdg"

# Two threads at most for OpenROAD; the tools from PATH (the flow's default is a folder beside it).
flow_args=(
  -f "$FLOW_HOME/Makefile"
  DESIGN_CONFIG="$root/flow/config.mk"
  GUASH_ROOT="$root"
  WORK_HOME="$work"
  NUM_CORES=2
  OPENROAD_EXE="$(command -v openroad)"
  YOSYS_EXE="$(command -v yosys)"
  KLAYOUT_CMD="$(command -v klayout)"
)

log="$work/flow.log"
start=$(date +%s)
# Run from the work folder: the final report writes a scratch file into the current folder.
if ! (cd "$work" && make "${flow_args[@]}" finish drc) > "$log" 2>&1; then
  echo "flow: the stock flow failed; last lines of $log:" >&2
  tail -n 30 "$log" >&2
  exit 1
fi
echo "flow: finished in $(( $(date +%s) - start )) s; log $log"

python3 "$root/scripts/flow_figures.py" "$work"
