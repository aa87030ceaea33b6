#!/bin/sh
# sh flow/run.sh, in $SIGNOFF_DIR under signoff and in build/flow otherwise
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$run"
run=$(cd "$run" && pwd)
results=$run/results/sky130hd/ratio_ctrl/base
reports=$run/reports/sky130hd/ratio_ctrl/base
export RATIO_ROOT="$root"

setting() {
    make -s -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" "print-$1" | sed -n "s/^$1: //p"
}

# flow
# the flow's own make lvs fails as installed, so the run ends at the final database and GDS
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" finish >"$run/flow.log" 2>&1; then
    tail -n 40 "$run/flow.log"
    echo "flow failed, log in $run/flow.log" >&2
    exit 1
fi

# layout rules of the GDS, front and back end, on one thread
(cd "$run" && klayout -b -rd input="$results/6_final.gds" -rd top_cell=ratio_ctrl -rd report="$run/layout_drc.lyrdb" \
    -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1 -r "$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc" \
    >"$run/layout_drc.log" 2>&1) || {
    tail -n 20 "$run/layout_drc.log"
    echo "KLayout DRC failed" >&2
    exit 1
}

# timing, one corner loaded at a time
for corner in slow fast; do
    library=$(setting "$(echo $corner | tr a-z A-Z)_LIB_FILES")
    [ -n "$library" ] || { echo "no library for the $corner corner" >&2; exit 1; }
    RATIO_CORNER=$corner RATIO_LIBRARY="$library" RATIO_RESULTS="$results" \
        openroad -no_init -no_splash -threads 1 -exit "$root/flow/report.tcl" >"$run/timing_$corner.log" 2>&1 || {
        tail -n 20 "$run/timing_$corner.log"
        echo "timing at $corner failed" >&2
        exit 1
    }
done

cd "$root"
python3 -m measure.flow --timing "$run/timing_slow.log" "$run/timing_fast.log" \
    --route-log "$run/logs/sky130hd/ratio_ctrl/base/5_2_route.log" --drc "$reports/5_route_drc.rpt" \
    --antenna "$run/timing_slow.log" --layout-drc "$run/layout_drc.lyrdb"
