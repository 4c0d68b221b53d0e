#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh  cuna_seq through the stock ORFS flow on sky130hd, then sign-off STA
# ------------------------------------------------------------------------------

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
period=${1:-1000}
work=${2:-$root/build/flow/main}
mkdir -p "$root/build/flow"
case $work in /*) ;; *) work=$PWD/$work ;; esac
mkdir -p "$work"
work=$(cd "$work" && pwd)
case $work/ in
    "$root"/build/flow/?*) ;;
    *) echo "run.sh: the work folder must lie under $root/build/flow, not $work" >&2; exit 2 ;;
esac
[[ $period =~ ^[0-9]+([.][0-9]+)?$ ]] || { echo "run.sh: bad period '$period'" >&2; exit 2; }
: "${FLOW_HOME:?run.sh: FLOW_HOME is not set}"
: "${PDK_ROOT:?run.sh: PDK_ROOT is not set}"

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# A make that called this script must not hand its flags to the flow's own
unset MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES
export SEQ_PERIOD_NS=$period
export SEQ_SDC_FILE=$root/flow/constraint.sdc

# The tools' own state (KLayout's folders, Yosys's history, Qt's runtime
# folder for the flow's pictures) goes into the work folder, not HOME or /tmp
mkdir -p "$work/home" "$work/runtime"
chmod 700 "$work/runtime"
tools_env=(HOME="$work/home" XDG_RUNTIME_DIR="$work/runtime"
           XDG_STATE_HOME="$work/home/.local/state" KLAYOUT_HOME="$work/home/.klayout")

fail() { echo "run.sh: $1 failed at $period ns, see $2" >&2; exit 1; }

env "${tools_env[@]}" make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_VARIANT=base \
    NUM_CORES=2 finish >"$work/flow.log" 2>&1 || fail "the flow" "$work/flow.log"

results=$work/results/sky130hd/cuna_seq/base
reports=$work/reports/sky130hd/cuna_seq/base
: >"$work/sta.log"
for corner in slow fast; do
    env "${tools_env[@]}" STA_CORNER=$corner STA_RESULTS=$results \
        openroad -exit -no_init -threads 2 "$root/flow/sta_corners.tcl" \
        >>"$work/sta.log" 2>&1 || fail "STA at the $corner corner" "$work/sta.log"
done

cd "$root"
python3 -m tools.flow_report \
    --drc "$reports/5_route_drc.rpt" \
    --antenna "$reports/drt_antennas.log" \
    --sta "$work/sta.log" \
    --route-log "$work/logs/sky130hd/cuna_seq/base/5_2_route.log"
