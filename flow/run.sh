#!/usr/bin/env bash
set -euo pipefail
BF_ROOT=$(cd "$(dirname "$0")/.." && pwd)
export BF_ROOT
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PATH=${PATH:-/usr/local/bin:/usr/bin:/bin}
# yosys-abc hangs under a long TMPDIR
export TMPDIR=/tmp
export HOME=${HOME:-$BF_ROOT/build/flow}
work=$BF_ROOT/build/flow

# FLOW: from scratch
rm -rf "$work"
mkdir -p "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$BF_ROOT/flow/config.mk" WORK_HOME="$work" \
    >"$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; echo "error: the flow failed ($work/flow.log)"; exit 1; }

# REPORTS: each corner in a session of its own
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for corner in slow fast; do
    case $corner in
        slow) liberty=$lib/sky130_fd_sc_hd__ss_n40C_1v60.lib ;;
        fast) liberty=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    BF_CORNER=$corner BF_LIB=$liberty BF_RESULTS=$work/results/sky130hd/bf_encoder/base \
        BF_REPORT=$work/timing_$corner.rpt \
        openroad -no_init -no_splash -exit "$BF_ROOT/flow/report.tcl" >"$work/report_$corner.log" 2>&1 \
        || { tail -20 "$work/report_$corner.log"; echo "error: timing report at $corner failed"; exit 1; }
done
