#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
cores=${NUM_CORES:-2}
flow_home=${FLOW_HOME:-/opt/orfs/flow}
pdk_root=${PDK_ROOT:-/opt/pdk}
libs=$pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib
minutes=${FLOW_MINUTES:-10}

fail() {
    echo "run_flow: $*" >&2
    exit 1
}

case $work/ in
    "$root/build/"*) ;;
    "$root/"*) fail "the run folder must lie under build/ or outside the repository" ;;
esac

for tool in make yosys openroad python3 timeout; do
    command -v "$tool" >/dev/null || fail "$tool is not installed"
done
test -f "$flow_home/Makefile" || fail "no OpenROAD-flow-scripts Makefile under $flow_home"
for lib in ss_100C_1v60 ff_n40C_1v95; do
    test -f "$libs/sky130_fd_sc_hd__$lib.lib" || fail "no $lib Liberty under $libs"
done

# the flow's make is incremental, so earlier results are cleared first
mkdir -p "$work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/sta.rpt"

export PDK_ROOT=$pdk_root
timeout "${minutes}m" make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="$cores" >"$work/flow.log" 2>&1 ||
    fail "the flow failed or timed out, see $work/flow.log"

results=$work/results/sky130hd/health_test/base
HEALTH_RESULTS=$results HEALTH_SDC=$root/flow/constraint.sdc \
    HEALTH_SLOW_LIB=$libs/sky130_fd_sc_hd__ss_100C_1v60.lib \
    HEALTH_FAST_LIB=$libs/sky130_fd_sc_hd__ff_n40C_1v95.lib \
    timeout 5m openroad -no_init -no_splash -exit -threads "$cores" "$root/flow/sta.tcl" \
    >"$work/sta.rpt" 2>&1 ||
    fail "timing on the final layout failed, see $work/sta.rpt"

python3 "$root/scripts/flow_figures.py" "$work"
