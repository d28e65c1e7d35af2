#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh  ruby_ctrl through the ORFS flow, then its figures
# ----------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
out=$(realpath -m "${1:-${SIGNOFF_DIR:-build/flow}}")
: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must point at the sky130A kit}"

# ORFS runs from the work area, because its extraction leaves a scratch file
# in the current folder.
orfs() {
    make -C "$out" -f "$FLOW_HOME/Makefile" --no-print-directory \
        FLOW_HOME="$FLOW_HOME" \
        DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$out" \
        RUBY_ROOT="$root" \
        NUM_CORES="${NUM_CORES:-2}" \
        "$@"
}

# Fresh work area
# ORFS takes a stage as done by the dates of its files, so old results would
# be reused.
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results"
mkdir -p "$out"
start=$SECONDS

# Flow
orfs finish >"$out/flow.log" 2>&1 || { tail -n 40 "$out/flow.log" >&2; exit 1; }

# Timing at each corner
# Each corner gets its own session with only its own Liberty loaded.
results=$out/results/sky130hd/ruby_ctrl/base
reports=$out/reports/sky130hd/ruby_ctrl/base
for corner in SLOW FAST; do
    liberty=$(orfs print-${corner}_LIB_FILES | sed -n "s/^${corner}_LIB_FILES: *//p")
    test -f "$liberty" || { echo "no $corner Liberty: '$liberty'" >&2; exit 1; }
    name=${corner,,}
    LIBERTY=$liberty ODB=$results/6_final.odb SPEF=$results/6_final.spef \
    SDC=$root/flow/ruby_ctrl.sdc REPORT=$reports/sta_$name.rpt \
        openroad -no_init -exit -threads 1 flow/sta.tcl >"$out/sta_$name.log" 2>&1 \
        || { tail -n 20 "$out/sta_$name.log" >&2; exit 1; }
done
echo "flow and timing took $((SECONDS - start)) s" >&2

# Figures
python3 flow/report.py "$out"
