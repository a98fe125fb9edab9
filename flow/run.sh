#!/usr/bin/env bash
# =============================================================================
# run.sh    stock OpenROAD flow of the engine and its figures
# =============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
rtl_dir=$(cd "${1:-$root/rtl}" && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
run_dir=$(mkdir -p "${SIGNOFF_DIR:-$root/build/flow}" && cd "${SIGNOFF_DIR:-$root/build/flow}" && pwd)
work=$run_dir/orfs
design=ihp-sg13g2/lms_engine/base

# -----------------------------------------------------------------------------
# Tools
# -----------------------------------------------------------------------------
# The flow times each step with the time program, not the shell's keyword
for tool in make yosys openroad python3 tclsh time; do
    type -P "$tool" >/dev/null || { echo "flow: the tool $tool is not installed"; exit 1; }
done
[ -f "$flow_home/Makefile" ] || { echo "flow: no OpenROAD flow under $flow_home"; exit 1; }

# -----------------------------------------------------------------------------
# Flow through detailed routing and the final timing report
# -----------------------------------------------------------------------------
# Run from the work folder, since the extraction leaves files in the current
# folder. Two threads at most, as the machine's cores are shared.
rm -rf "$work"
mkdir -p "$work"
if ! (cd "$work" && FLOW_HOME=$flow_home make -f "$flow_home/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" RTL_DIR="$rtl_dir" WORK_HOME="$work" NUM_CORES=2 \
        "$work/logs/$design/6_report.log") >"$run_dir/flow.log" 2>&1; then
    tail -n 30 "$run_dir/flow.log"
    step_log=$(ls -t "$work/logs/$design"/*.log 2>/dev/null | head -n 1 || true)
    [ -z "$step_log" ] || tail -n 20 "$step_log"
    echo "flow: the OpenROAD flow failed; see $run_dir/flow.log"
    exit 1
fi

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
tclsh "$root/flow/report.tcl" "$work/reports/$design" "$work/logs/$design"
