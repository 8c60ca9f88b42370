#!/usr/bin/env bash
# Lane logic through the stock flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)
export NH_ROOT=$root
export TMPDIR=/tmp

# Run the flow on two cores from an empty work folder
echo "flow: $FLOW_HOME with $root/flow/config.mk into $work"
rm -rf "$work"/{logs,objects,reports,results} "$work"/timing_*.txt "$work"/constraints_*.sdc "$work"/d_delays.txt
mkdir -p "$work"
"${orfs[@]}" finish

# Time the routed block at each corner on its own
for corner in slow fast typical; do
    liberty=$("${orfs[@]}" -s "print-${corner^^}_LIB_FILES" | sed -n 's/^[A-Z_]*: //p')
    echo "flow: routed timing at the $corner corner ($liberty)"
    FLOW_CORNER=$corner FLOW_LIB=$liberty FLOW_SDC=$root/flow/nh_tx_logic.sdc FLOW_WORK=$work \
        FLOW_RESULTS=$work/results/sky130hd/nh_tx_logic/base \
        openroad -no_init -threads 2 -exit "$root/flow/report.tcl" > "$work/timing_$corner.txt" 2>&1 ||
        { echo "flow: the $corner report failed, see $work/timing_$corner.txt"; exit 1; }
done
echo "flow: reports in $work/timing_{slow,fast,typical}.txt"
