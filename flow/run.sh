#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)
work=$root/build/flow
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
platform=ihp-sg13g2
results=$work/results/$platform/elmas_sequencer/base
start=$(date +%s)

# Check the flow and the tools
# The reports use the flow's own OpenROAD, as the flow does, and fall back to the one on PATH.
openroad=$FLOW_HOME/../tools/install/OpenROAD/bin/openroad
[ -x "$openroad" ] || openroad=$(command -v openroad || true)
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no OpenROAD flow in $FLOW_HOME (set FLOW_HOME)" >&2; exit 1; }
for tool in make iverilog vvp "$openroad"; do
    command -v "$tool" >/dev/null || { echo "flow: missing tool ${tool:-openroad}" >&2; exit 1; }
done

# Start from an empty work folder
# The stock flow does not see changes to the configuration, so every run starts clean.
rm -rf "$work"
mkdir -p "$work/home"
export HOME=$work/home

# Synthesise, place and route at the slow and fast corners
echo "flow: synthesis to routed layout (log in build/flow/flow.log)"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 finish \
    > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log" >&2; echo "flow: failed" >&2; exit 1; }

# Simulate the routed netlist in ON for its switching activity
echo "flow: activity of the routed netlist in ON"
iverilog -g2012 -o "$work/activity.vvp" flow/activity.sv "$results/6_final.v" \
    "$FLOW_HOME/platforms/$platform/verilog/sg13g2_stdcell.v" 2> "$work/activity.log" \
    || { cat "$work/activity.log" >&2; echo "flow: the routed netlist does not compile" >&2; exit 1; }
vvp -n "$work/activity.vvp" +vcd="$work/activity.vcd" | tee -a "$work/activity.log"

# Write the timing, violation and power reports
echo "flow: timing and power reports in build/flow/"
FLOW_RESULTS=$results FLOW_REPORTS=$work FLOW_SDC=$root/flow/constraint.sdc \
    FLOW_VCD=$work/activity.vcd PLATFORM_DIR=$FLOW_HOME/platforms/$platform \
    "$openroad" -exit -no_init -threads 1 flow/report.tcl > "$work/report.log" 2>&1 \
    || { tail -30 "$work/report.log" >&2; echo "flow: reports failed" >&2; exit 1; }
cp "$work/logs/$platform/elmas_sequencer/base/5_2_route.json" "$work/route.json"
cp "$work/logs/$platform/elmas_sequencer/base/6_report.json" "$work/finish.json"
cat "$work/timing.rpt"

echo "flow: done in $(( $(date +%s) - start )) s"
