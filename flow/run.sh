#!/bin/sh
# Counter through the kit's stock OpenROAD flow in build/flow, then its figures
set -e

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
liberty="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"

rm -rf "$work"
mkdir -p "$work"
cd "$work"

export FLOW_ROOT="$root" WORK_HOME="$work" TMPDIR=/tmp
start=$(date +%s)
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES="${NUM_CORES:-2}" > flow.log 2>&1 || {
    tail -40 flow.log
    exit 1
}
echo "flow: $(($(date +%s) - start)) s on ${NUM_CORES:-2} cores"

# one Liberty corner for each session
export FLOW_RESULTS="$work/results/sky130hd/control/base" FLOW_SDC="$root/flow/control.sdc"
for corner in slow:ss_n40C_1v60 fast:ff_n40C_1v95 typical:tt_025C_1v80; do
    FLOW_CORNER=${corner%%:*} FLOW_LIBERTY="$liberty/sky130_fd_sc_hd__${corner#*:}.lib" \
        openroad -no_init -no_splash -exit "$root/flow/figures.tcl" > "${corner%%:*}.log" 2>&1 || {
        tail -20 "${corner%%:*}.log"
        exit 1
    }
    grep -E '^[a-z_]+ = ' "${corner%%:*}.log"
done
