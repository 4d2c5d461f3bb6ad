#!/bin/bash
# usage: flow/run.sh [FOLDER], by default $SIGNOFF_DIR or build/flow
set -euo pipefail

if [ ! -d "${PDK_ROOT:-}/ihp-sg13g2" ]; then
    echo "PDK_ROOT is '${PDK_ROOT:-}', which holds no ihp-sg13g2: set it to the folder that holds the kit" >&2
    exit 1
fi

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/flow}}
mkdir -p "$work"
work=$(cd "$work" && pwd)
design=$work/results/ihp-sg13g2/hibsar_ctrl/base
start=$SECONDS

# RTL to the finished layout
# make starts in the work folder, so that no step writes under $FLOW_HOME
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
(cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish) \
    > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log" >&2; echo "flow failed, see $work/flow.log" >&2; exit 1; }

# KLayout DRC of the GDS
# The density rules hold for the whole chip, whose fill is added at chip level, so the macro is checked without them.
rm -f "$work/drc.lyrdb"
klayout -zz -rd in_gds="$design/6_final.gds" -rd report_file="$work/drc.lyrdb" -rd densityRules=false -rd threads=1 \
    -r "$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc" > "$work/drc.log" 2>&1 \
    || { tail -n 20 "$work/drc.log" >&2; echo "DRC failed, see $work/drc.log" >&2; exit 1; }

# violations counts the detailed router's DRC errors, the nets that break the antenna rule after routing,
# and the markers of the KLayout DRC
PYTHONPATH="$root" python3 -m hibsar.flow "$work" "$work/drc.lyrdb"
echo "flow and DRC took $((SECONDS - start)) s" >&2

# the drive table of the analog benches must name this layout's drivers
PYTHONPATH="$root" python3 -m hibsar.drive --check "$work"

# power in operation, from the routed netlist simulated with its own delays
start=$SECONDS
PYTHONPATH="$root" python3 -m hibsar.power "$work"
echo "power took $((SECONDS - start)) s" >&2
