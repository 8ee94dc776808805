#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run_flow.sh  ORFS run of adc_ctrl and its routed figures
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/flow}
work=$run/orfs
liberty_dir=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() {
    echo "run_flow: $*" >&2
    exit 1
}

# Tools and kit
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold ORFS"
[ -d "$liberty_dir" ] || fail "no sky130_fd_sc_hd Liberty under PDK_ROOT"
for tool in openroad yosys python3 timeout; do
    command -v "$tool" >/dev/null || fail "missing tool $tool"
done

# Fresh run folder
# Old results are removed first, so a failed step can never leave
# a previous run's reports to be read.
mkdir -p "$run"
rm -rf "$work" "$run"/timing_*.log "$run"/adc_ctrl_*.spef "$run"/adc_ctrl_routed.v
mkdir -p "$work"

# Flow to detailed routing
# The final stage is left out because its image dump hangs in this
# OpenROAD build, and with it the GDS. TMPDIR is kept short because
# yosys-abc can hang on a long one.
export TMPDIR=/tmp
export ADC_ROOT=$root
export WORK_HOME=$work
if ! timeout 540 make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        NUM_CORES=2 route > "$run/flow.log" 2>&1; then
    tail -n 20 "$run/flow.log" >&2
    fail "the flow stopped before detailed routing ended, log in $run/flow.log"
fi

results=$work/results/sky130hd/adc_ctrl/base
reports=$work/reports/sky130hd/adc_ctrl/base
logs=$work/logs/sky130hd/adc_ctrl/base
[ -f "$results/5_route.odb" ] || fail "no routed database"

# Timing at the slow and fast corners
# Routed RC is scaled by 1.1 at the slow corner and by 0.9 at the fast one.
time_corner() {
    local corner=$1 library=$2 scale=$3 netlist=${4:-}
    if ! FLOW_ODB=$results/5_route.odb \
            FLOW_LIBERTY=$liberty_dir/$library \
            FLOW_SDC=$root/flow/adc_ctrl.sdc \
            FLOW_RCX_RULES=$FLOW_HOME/platforms/sky130hd/rcx_patterns.rules \
            FLOW_RC_SCALE=$scale \
            FLOW_SPEF=$run/adc_ctrl_$corner.spef \
            FLOW_NETLIST=$netlist \
            timeout 180 openroad -exit -no_splash -threads 2 "$root/flow/report.tcl" \
            > "$run/timing_$corner.log" 2>&1; then
        tail -n 20 "$run/timing_$corner.log" >&2
        fail "timing at the $corner corner failed, log in $run/timing_$corner.log"
    fi
}

time_corner slow sky130_fd_sc_hd__ss_100C_1v60.lib 1.1 "$run/adc_ctrl_routed.v"
time_corner fast sky130_fd_sc_hd__ff_n40C_1v95.lib 0.9

[ -s "$run/adc_ctrl_routed.v" ] || fail "no routed netlist"

# Figures
python3 "$root/flow/flow_report.py" \
    --drc "$reports/5_route_drc.rpt" \
    --metrics "$logs/5_2_route.json" \
    --slow "$run/timing_slow.log" \
    --fast "$run/timing_fast.log"
