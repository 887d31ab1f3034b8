#!/bin/sh
set -eu

PROJECT_ROOT=$(cd "$(dirname "$0")/.." && pwd)
RUN=${1:-${SIGNOFF_DIR:-$PROJECT_ROOT/build/flow}}
mkdir -p "$RUN"
RUN=$(cd "$RUN" && pwd)
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
NUM_CORES=${NUM_CORES:-1}
PDK_ROOT=${PDK_ROOT:-/opt/pdk}

# CORNERS
# Both views are the kit's at -40 C, which for this logic time slower at 1.60 V and faster at
# 1.95 V than the 100 C views, so the pair brackets the converter's 1.7-1.9 V and -40 to 105 C.
KIT_LIB=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
SLOW_LIB_FILES=$KIT_LIB/sky130_fd_sc_hd__ss_n40C_1v60.lib
FAST_LIB_FILES=$KIT_LIB/sky130_fd_sc_hd__ff_n40C_1v95.lib
export PROJECT_ROOT PDK_ROOT SLOW_LIB_FILES FAST_LIB_FILES

for tool in make yosys openroad klayout python3; do
    command -v $tool > /dev/null || { echo "flow: $tool not found" >&2; exit 1; }
done

# STOCK FLOW
# Every run starts empty, because the flow's own make would keep results of an older RTL or SDC.
rm -rf "$RUN/results" "$RUN/logs" "$RUN/reports" "$RUN/objects" "$RUN/slack.log"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$PROJECT_ROOT/flow/config.mk" \
        WORK_HOME="$RUN" NUM_CORES="$NUM_CORES" FLOW_VARIANT=base finish \
        > "$RUN/flow.log" 2>&1; then
    tail -20 "$RUN/flow.log" >&2
    echo "flow: the stock flow failed, see $RUN/flow.log" >&2
    exit 1
fi

# SIGN-OFF TIMING
# Both corners are timed again on the final database with the SDC as committed.
RESULTS=$RUN/results/sky130hd/sar_ctrl/base
REPORTS=$RUN/reports/sky130hd/sar_ctrl/base
LOGS=$RUN/logs/sky130hd/sar_ctrl/base
RESULTS=$RESULTS SDC=$PROJECT_ROOT/flow/sar_ctrl.sdc \
    openroad -exit -no_init -no_splash -threads "$NUM_CORES" "$PROJECT_ROOT/flow/slack.tcl" \
    > "$RUN/slack.log" 2>&1 || { tail -20 "$RUN/slack.log" >&2; exit 1; }

python3 "$PROJECT_ROOT/flow/flow_report.py" \
    --drc "$REPORTS/5_route_drc.rpt" --antenna "$REPORTS/drt_antennas.log" \
    --route-log "$LOGS/5_2_route.log" --slack "$RUN/slack.log"
