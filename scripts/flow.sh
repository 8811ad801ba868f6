#!/usr/bin/env bash
# ASHREF trim decoder flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$(mkdir -p "${1:?usage: scripts/flow.sh OUTPUT_FOLDER}" && cd "$1" && pwd)
kit_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
design=ashref_trimdec
results=$out/results/ihp-sg13g2/$design/base
reports=$out/reports/ihp-sg13g2/$design/base
logs=$out/logs/ihp-sg13g2/$design/base

# Keep TMPDIR short and TERM set, because yosys-abc hangs otherwise.
export TMPDIR=/tmp TERM=dumb

# start from an empty run folder
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results" "$out"/*.log "$out"/timing_*.rpt

# Run make from the run folder, so that files the flow writes beside itself stay there.
orfs() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" \
        NUM_CORES="${FLOW_CORES:-2}" "$@"
}

# run the stock flow stage by stage
cd "$out"
for stage in synth floorplan place cts route finish drc; do
    echo "flow: $stage"
    start=$(date +%s)
    if ! orfs "$stage" >> "$out/make.log" 2>&1; then
        echo "flow: $stage failed, the end of $out/make.log follows" >&2
        tail -n 30 "$out/make.log" >&2
        exit 1
    fi
    echo "flow: $stage done in $(( $(date +%s) - start )) s"
done

# time the routed design one corner at a time
for corner in slow fast; do
    case $corner in
        slow) liberty=$kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    echo "flow: timing at the $corner corner"
    TIMING_CORNER=$corner TIMING_LIBERTY=$liberty TIMING_ODB=$results/6_final.odb \
        TIMING_SPEF=$results/6_final.spef TIMING_SDC=$root/flow/constraint.sdc \
        "$FLOW_HOME/../tools/install/OpenROAD/bin/openroad" -no_init -exit -threads 1 \
        "$root/flow/timing.tcl" > "$out/timing_$corner.rpt" 2>&1 || {
            echo "flow: timing at the $corner corner failed, see $out/timing_$corner.rpt" >&2
            exit 1
        }
done

echo "flow: done, results in $results"
