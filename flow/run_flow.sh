#!/bin/sh
# Runs frisar_logic through the stock OpenROAD flow, then times the routed result at each corner.
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
flow=${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}
library=${PDK_ROOT:?PDK_ROOT must point at the kit}/sky130A/libs.ref/sky130_fd_sc_hd/lib

# FLOW
# The work folder is emptied first, so every run starts from the RTL, SDC and config as they are
rm -rf "$work"
mkdir -p "$work"
export FRISAR_ROOT="$root"
make -C "$flow" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish

# CORNER TIMING
# Same Liberty views as the flow's slow and fast corners in config.mk
results=$work/results/sky130hd/frisar_logic/base
reports=$work/reports/sky130hd/frisar_logic/base
for corner in slow fast; do
  case $corner in
    slow) liberty=$library/sky130_fd_sc_hd__ss_n40C_1v60.lib ;;
    fast) liberty=$library/sky130_fd_sc_hd__ff_100C_1v95.lib ;;
  esac
  CORNER=$corner LIBERTY=$liberty NETLIST=$results/6_final.v SPEF=$results/6_final.spef \
    SDC=$root/flow/frisar_logic.sdc REPORT=$reports/sta_$corner.rpt \
    sta -no_init -exit "$root/flow/corner_timing.tcl" > "$work/sta_$corner.log" 2>&1 \
    || { tail -20 "$work/sta_$corner.log"; exit 1; }
done
echo "flow reports in $reports"
