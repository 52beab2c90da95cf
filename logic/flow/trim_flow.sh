#!/usr/bin/env bash
set -euo pipefail

flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
: "${SIGNOFF_DIR:?SIGNOFF_DIR must name the run folder}"
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"

mkdir -p "$SIGNOFF_DIR"
work="$(cd "$SIGNOFF_DIR" && pwd)/trim_flow"
rm -rf "$work"
mkdir -p "$work"

# The flow runs from the work folder, because some steps leave files in the
# current folder.
cd "$work"
orfs=(make --file="$FLOW_HOME/Makefile" --no-print-directory
      DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" NUM_CORES=2)
results="$work/results/sky130hd/trim_sar/base"
logs="$work/logs/sky130hd/trim_sar/base"

fail() {
    echo "trim_flow: $1 failed, log in $2" >&2
    tail -n 30 "$2" >&2 || true
    exit 1
}

# PLACE AND ROUTE
"${orfs[@]}" finish > flow.log 2>&1 || fail "the OpenROAD flow" "$work/flow.log"

# ROUTED DESIGN, ONE CORNER A SESSION
for corner in slow fast; do
    variable="${corner^^}_LIB_FILES"
    liberty=$("${orfs[@]}" "print-$variable")
    liberty=${liberty#"$variable: "}
    [[ -f "$liberty" ]] || fail "$variable ($liberty)" "$work/flow.log"
    TRIM_LIBERTY="$liberty" TRIM_ODB="$results/6_final.odb" TRIM_SPEF="$results/6_final.spef" \
        TRIM_SDC="$flow_dir/constraint.sdc" \
        openroad -no_init -no_splash -threads 2 -exit "$flow_dir/trim_routed.tcl" \
        > "routed_$corner.log" 2>&1 || fail "timing at $corner" "$work/routed_$corner.log"
done

# FIGURES
python3 "$flow_dir/flow_figures.py" --slow routed_slow.log --fast routed_fast.log \
    --route "$logs/5_2_route.json" --netlist "$results/6_final.v"
