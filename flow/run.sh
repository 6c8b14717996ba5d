#!/bin/bash
# ============================================================================
# run.sh    OpenROAD flow of the SAR logic, timed per corner
# ============================================================================

set -u

fail() {
    echo "flow: $*" >&2
    exit 1
}

root=$(pwd)
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
orfs=$work/orfs
liberty=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib

[ -f "$root/flow/config.mk" ] || fail "run from the project root, flow/config.mk not found"
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the ORFS flow"
for tool in make openroad yosys klayout sta python3; do
    command -v "$tool" > /dev/null 2>&1 || fail "$tool is not installed"
done

# ----------------------------------------------------------------------------
# ORFS, from synthesis to the final layout
# ----------------------------------------------------------------------------

# Every run starts from an empty build, because the flow does not rebuild on
# a change of config.mk.
rm -rf "$orfs"
mkdir -p "$orfs"
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" \
        finish > "$work/orfs.log" 2>&1; then
    tail -n 20 "$work/orfs.log" >&2
    fail "the ORFS flow failed, see $work/orfs.log"
fi
echo "ORFS flow finished in $(( $(date +%s) - start )) s"

results=$orfs/results/sky130hd/saflo_sar/base
reports=$orfs/reports/sky130hd/saflo_sar/base
logs=$orfs/logs/sky130hd/saflo_sar/base
for file in "$results/6_final.v" "$results/6_final.spef" "$results/6_final.gds" \
        "$logs/5_2_route.log"; do
    [ -s "$file" ] || fail "the flow wrote no $file"
done
[ -f "$reports/5_route_drc.rpt" ] || fail "the flow wrote no $reports/5_route_drc.rpt"

# ----------------------------------------------------------------------------
# OpenSTA, one corner per session
# ----------------------------------------------------------------------------

arguments=()
for corner in slow fast; do
    case $corner in
        slow) lib=$liberty/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) lib=$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    [ -f "$lib" ] || fail "no Liberty file $lib"
    log=$work/sta_$corner.log
    if ! SAFLO_CORNER=$corner SAFLO_LIBERTY=$lib SAFLO_NETLIST=$results/6_final.v \
            SAFLO_SPEF=$results/6_final.spef SAFLO_SDC=$root/flow/saflo_sar.sdc \
            sta -no_init -no_splash -exit "$root/flow/sta.tcl" > "$log" 2>&1; then
        tail -n 20 "$log" >&2
        fail "OpenSTA failed at the $corner corner, see $log"
    fi
    arguments+=(--sta "$corner=$log")
done

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

python3 -m saflo.flow_report "${arguments[@]}" \
    --drc "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log" \
    || fail "the reports could not be read"
