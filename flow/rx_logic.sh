#!/usr/bin/env bash
# rx_logic, RTL to routed GDS: the kit's stock OpenROAD flow (ORFS at $FLOW_HOME, read-only) on
# sky130hd, configured by flow/config.mk and constrained by flow/constraint.sdc, then the routed
# report (flow/report.tcl) that benches/flow.py reads.
#
#   flow/rx_logic.sh [WORK]     # WORK defaults to build/flow; emptied first, every output lands there
#
# The sources are rtl/ as it stands, copied into WORK/src first; RX_RTL_REV=COMMIT takes them from
# that commit instead. NUM_CORES (default 4) bounds OpenROAD's threads. Each step's log is
# WORK/steps/STEP.log; the script prints a line as each step starts and ends, and stops on the
# first step that fails.
#
# Each step runs in its own process group (job control on). Ended by TERM or INT, or leaving for
# any reason, the script ends the running step's whole group (make, yosys, openroad) and waits
# until no process of the group is left (up to 10 s, then KILL), so that no tool runs on after it:
# waiting for the group's leader alone let a grandchild outlive the script on a loaded machine.
set -euo pipefail
set -m
step_pgid=""
end_step() {
  if [ -n "$step_pgid" ]; then
    kill -TERM -- "-$step_pgid" 2>/dev/null || true
    wait "$step_pgid" 2>/dev/null || true
    local n=0
    while kill -0 -- "-$step_pgid" 2>/dev/null && [ "$n" -lt 100 ]; do sleep 0.1; n=$((n + 1)); done
    kill -KILL -- "-$step_pgid" 2>/dev/null || true
    step_pgid=""
  fi
}
trap 'end_step; echo "flow: ended by a signal (TERM)" >&2; exit 143' TERM
trap 'end_step; echo "flow: ended by a signal (INT)" >&2; exit 130' INT
trap 'end_step' EXIT

ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK=$(realpath -m "${1:-$ROOT/build/flow}")
NUM_CORES=${NUM_CORES:-4}
: "${FLOW_HOME:?flow: FLOW_HOME is not set (the stock OpenROAD flow)}"
: "${PDK_ROOT:?flow: PDK_ROOT is not set (the kit)}"
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no Makefile at FLOW_HOME=$FLOW_HOME" >&2; exit 1; }
for tool in make yosys openroad klayout; do
  command -v "$tool" >/dev/null || { echo "flow: '$tool' is not on PATH" >&2; exit 1; }
done

echo "flow: sky130hd has no 125 C Liberty; the slow corner is ss_100C_1v60 (the kit's hottest slow view), the fast one ff_n40C_1v95"

rm -rf "$WORK"
mkdir -p "$WORK/steps"
start=$(date +%s)
# The sources, copied, and the run's name for its figures and picture: the commit, and whether
# the sources or flow/ differ from it.
mkdir -p "$WORK/src"
if [ -n "${RX_RTL_REV:-}" ]; then
  git -C "$ROOT" archive "$RX_RTL_REV" rtl | tar -x -C "$WORK/src" --strip-components=1
  rtl_from="rtl/ at $(git -C "$ROOT" rev-parse --short "$RX_RTL_REV")"
else
  cp "$ROOT"/rtl/*.sv "$WORK/src/"
  changed=$(git -C "$ROOT" status --porcelain -- rtl 2>/dev/null || echo unknown)
  rtl_from="rtl/ $([ -z "$changed" ] && echo committed || echo 'with uncommitted changes')"
fi
[ -f "$WORK/src/rx_pkg.sv" ] || { echo "flow: no rx_pkg.sv among the sources" >&2; exit 1; }
{
  echo "commit $(git -C "$ROOT" rev-parse --short HEAD 2>/dev/null || echo unknown)"
  echo "$rtl_from"
  [ -z "$(git -C "$ROOT" status --porcelain -- flow 2>/dev/null)" ] || echo "flow/ with uncommitted changes"
} > "$WORK/run.txt"
echo "flow: run of $(paste -sd ',' "$WORK/run.txt" | sed 's/,/, /g')"

# ORFS runs from WORK, so that nothing (the extractor's scratch files among them) lands in FLOW_HOME.
orfs() {
  (cd "$WORK" && make --no-print-directory -f "$FLOW_HOME/Makefile" \
     DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" FLOW_VARIANT=base RX_RTL_DIR="$WORK/src" \
     NUM_CORES="$NUM_CORES" "$@")
}

step() {
  local name=$1; shift
  local t0; t0=$(date +%s)
  echo "flow: $name started ($(( t0 - start )) s)"
  "$@" > "$WORK/steps/$name.log" 2>&1 &
  step_pgid=$!
  local rc=0
  wait "$step_pgid" || rc=$?
  step_pgid=""
  if [ "$rc" != 0 ]; then
    echo "flow: $name FAILED (exit $rc) after $(( $(date +%s) - t0 )) s; the last lines of $WORK/steps/$name.log:" >&2
    tail -n 30 "$WORK/steps/$name.log" >&2
    exit 1
  fi
  echo "flow: $name done in $(( $(date +%s) - t0 )) s"
}

step synth     orfs synth
step floorplan orfs floorplan
step place     orfs place
step cts       orfs cts
step route     orfs route
step finish    orfs finish

# The routed report: both corners, the committed SDC read on the final layout with the tree built,
# OpenRCX's parasitics; antennas and area. It is written to WORK/rx_logic_routed.rpt.
RESULTS="$WORK/results/sky130hd/rx_logic/base"
report() {
  RESULTS_DIR="$RESULTS" RX_SDC="$ROOT/flow/constraint.sdc" RX_REPORT="$WORK/rx_logic_routed.rpt" \
  PLATFORM_DIR="$FLOW_HOME/platforms/sky130hd" \
  RX_SLOW_LIB="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib" \
  RX_FAST_LIB="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib" \
    openroad -no_init -no_splash -exit -threads "$NUM_CORES" "$ROOT/flow/report.tcl"
}
step report report
echo "flow: finished in $(( $(date +%s) - start )) s; routed report $WORK/rx_logic_routed.rpt"
