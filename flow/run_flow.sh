#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run_flow.sh    Sequencer RTL to routed layout, DRC and timing
# ---------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-${SIGNOFF_DIR:-$root/build/flow}}")
cores=2
platform=sky130hd
design=cutwake_seq
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

declare -A corner_lib=(
    [slow]=$liberty/sky130_fd_sc_hd__ss_100C_1v60.lib
    [fast]=$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib
)

fail() { echo "run_flow: $*" >&2; exit 1; }

# Tools and kit
for tool in make yosys openroad sta python3; do
    command -v "$tool" >/dev/null || fail "missing tool: $tool"
done
[[ -f ${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}/Makefile ]] \
    || fail "no Makefile in FLOW_HOME ($FLOW_HOME)"
for lib in "${corner_lib[@]}"; do
    [[ -f $lib ]] || fail "missing Liberty: $lib"
done

# Work folder
# Only the flow's own folders are emptied, as the caller may keep other
# files beside them.
mkdir -p "$work"
rm -rf "$work"/{logs,objects,reports,results,sta}
mkdir -p "$work/sta"
start=$(date +%s)

# Flow
# make runs in the work folder, as some steps write into the current folder.
if ! (cd "$work" && make --no-print-directory -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_VARIANT=base \
        NUM_CORES=$cores finish) > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    fail "the flow failed; see $work/flow.log"
fi
flow_done=$(date +%s)

results=$work/results/$platform/$design/base
reports=$work/reports/$platform/$design/base
logs=$work/logs/$platform/$design/base
for file in "$results/6_final.v" "$results/6_final.spef" "$reports/5_route_drc.rpt" "$logs/5_2_route.log"; do
    [[ -f $file ]] || fail "the flow left no $file"
done

# Timing, one corner at a time
sta_args=()
for corner in slow fast; do
    if ! STA_CORNER=$corner STA_REPORTS=$work/sta STA_LIBERTY=${corner_lib[$corner]} \
            STA_NETLIST=$results/6_final.v STA_SPEF=$results/6_final.spef \
            STA_SDC=$root/flow/constraint.sdc \
            sta -no_init -no_splash -threads 1 -exit "$root/flow/sta.tcl" \
            > "$work/sta/$corner.log" 2>&1; then
        tail -n 20 "$work/sta/$corner.log" >&2
        fail "OpenSTA failed at the $corner corner"
    fi

    # An unconstrained endpoint or a slew beyond the tables would leave the
    # slack unsound, so either stops the run.
    for check in check_setup electrical; do
        report=$work/sta/${check}_$corner.rpt
        [[ -f $report ]] || fail "OpenSTA wrote no $report"
        if [[ -s $report ]]; then
            cat "$report" >&2
            fail "$check is not clean at the $corner corner"
        fi
    done
    sta_args+=(--sta "$corner=$work/sta/$corner.log")
done

# Figures
# route_violations adds the nets that break the antenna rule after routing
# (check_antennas) to the violations left by detailed routing.
cd "$root"
python3 -m cutwake.flow --drc-report "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log" "${sta_args[@]}"

end=$(date +%s)
echo "run_flow: flow $((flow_done - start)) s, timing $((end - flow_done)) s, in $work" >&2
