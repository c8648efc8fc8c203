#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
export TMPDIR=/tmp
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"

work=$PWD/build/flow
results=$work/results/sky130hd/mx_seq/base
reports=$work/reports/sky130hd/mx_seq/base
logs=$work/logs/sky130hd/mx_seq/base
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() { echo "flow: $*" >&2; exit 1; }
count() { [[ $2 =~ ^[0-9]+$ ]] || fail "no $1 count"; echo "$2"; }

# clean run
rm -rf "$work"
mkdir -p "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" finish \
    > "$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log" >&2; fail "the flow stopped, see build/flow/flow.log"; }
route_log=$logs/5_2_route.log
[ -f "$route_log" ] || fail "no $route_log"

# detailed-route DRC, the report against the router's last count
drc_report=$reports/5_route_drc.rpt
[ -f "$drc_report" ] || fail "no $drc_report"
drc=$(count "DRC report" "$(grep -c '^[[:space:]]*violation type:' "$drc_report" || true)")
drc_logged=$(count "final DRC" "$(sed -n 's/.*\[INFO DRT-0199\] *Number of violations = \([0-9]*\)\..*/\1/p' "$route_log" | tail -n 1)")
[ "$drc" -eq "$drc_logged" ] || fail "$drc_report lists $drc violations, the router counted $drc_logged"

# antennas after routing, the report against the checker's last count
antenna_report=$reports/drt_antennas.log
[ -f "$antenna_report" ] || fail "no $antenna_report"
antennas=$(count "antenna report" "$(grep -c '^Net:' "$antenna_report" || true)")
antennas_logged=$(count "final antenna" "$(sed -n 's/.*\[INFO ANT-0002\] Found \([0-9]*\) net violations\..*/\1/p' "$route_log" | tail -n 1)")
[ "$antennas" -eq "$antennas_logged" ] || fail "$antenna_report lists $antennas nets, the checker counted $antennas_logged"

# slack, one corner a timing run
figures=("violations = $((drc + antennas))")
for corner in slow:ss_100C_1v60 fast:ff_n40C_1v95; do
    name=${corner%%:*}
    log=$work/slack_$name.log
    SLACK_LIB=$lib_dir/sky130_fd_sc_hd__${corner#*:}.lib SLACK_RESULTS=$results SLACK_SDC=$PWD/flow/constraint.sdc \
        openroad -no_init -exit flow/slack.tcl > "$log" 2>&1 || { tail -n 20 "$log" >&2; fail "STA stopped at the $name corner"; }
    for check in setup hold; do
        value=$(sed -n "s/^${check}_slack_ns \(.*\)$/\1/p" "$log")
        [[ $value =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || fail "no $check slack at the $name corner"
        awk -v x="$value" 'BEGIN { exit !(x > -1000 && x < 1000) }' || fail "$check slack at the $name corner is $value: nothing timed"
        figures+=("${check}_slack_ns = $(printf '%.4f' "$value")")
    done
done

# printed only once every figure is read, so a failed run prints none
printf '%s\n' "${figures[@]}"
