#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "$0")/.."
config=$PWD/flow/config.mk
build=$PWD/build/flow

# Yosys's abc hangs where TMPDIR is long, so it gets a short one.
export TMPDIR=/tmp

orfs() {
    make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" "$@"
}

setting() {
    orfs -s "print-$1" | sed -n "s/^$1: //p"
}

# FLOW
# The flow's own output is kept in a log, because signoff reads every "name = number" line.
rm -rf "$build"
mkdir -p "$build"
if ! orfs > "$build/flow.log" 2>&1; then
    tail -n 40 "$build/flow.log" >&2
    echo "flow/run.sh: the flow stopped, see $build/flow.log" >&2
    exit 1
fi

results=$(setting RESULTS_DIR)
reports=$(setting REPORTS_DIR)
logs=$(setting LOG_DIR)
threads=$(setting NUM_CORES)

# SIGN-OFF TIMING
for corner in slow fast; do
    liberty=$(setting "${corner^^}_LIB_FILES")
    export TIMING_CORNER=$corner
    export TIMING_LIB=$liberty
    export TIMING_RESULTS=$results
    export TIMING_SDC=$PWD/flow/constraint.sdc
    export TIMING_REPORT=$reports/7_timing_$corner.rpt
    openroad -no_init -threads "$threads" -exit flow/timing.tcl > "$build/timing_$corner.log" 2>&1 || {
        tail -n 20 "$build/timing_$corner.log" >&2
        echo "flow/run.sh: timing at the $corner corner failed" >&2
        exit 1
    }
done

# FIGURES
python3 scripts/flow_report.py --results "$results" --reports "$reports" --logs "$logs" \
    --timing "$reports/7_timing_slow.rpt" "$reports/7_timing_fast.rpt"
