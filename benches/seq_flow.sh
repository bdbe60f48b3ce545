#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
config="$root/flow/ulua_sequencer/config.mk"
work="$root/build/seq_flow"

fail() {
    echo "seq_flow: $*" >&2
    exit 1
}

orfs() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES=2 "$@"
}

# the variable as the flow's own makefiles resolve it
flow_var() {
    local value
    value=$(orfs -s "print-$1" | sed -n "s/^$1: //p")
    [ -n "$value" ] || fail "the flow gives no $1"
    printf '%s\n' "$value"
}

# exactly one 'label = number' line from a log
figure() {
    local lines
    lines=$(grep -E "^$1 = -?[0-9]+(\.[0-9]+)?$" "$2" || true)
    [ "$(printf '%s' "$lines" | grep -c .)" -eq 1 ] || fail "no single '$1 = N' line in $2"
    printf '%s\n' "${lines#"$1 = "}"
}

rm -rf "$work"
mkdir -p "$work"

# stock flow
orfs > "$work/flow.log" 2>&1 || fail "the flow stopped, see $work/flow.log"

results=$(flow_var RESULTS_DIR)
for file in 6_final.odb 6_final.sdc 6_final.spef 6_final.gds; do
    [ -s "$results/$file" ] || fail "the flow wrote no $results/$file"
done

# one corner per session
# the flow's own final report times both corners together and gives only the worse
# of them, so each Liberty is read alone against the flow's final database and spef
cat > "$work/corner_sta.tcl" <<'EOF'
read_liberty $::env(CORNER_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_RESULTS)/6_final.sdc
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

puts "setup_slack = [format %.4f [worst_slack -max]]"
puts "hold_slack = [format %.4f [worst_slack -min]]"
EOF

declare -A setup hold
for corner in slow fast; do
    liberty=$(flow_var "${corner^^}_LIB_FILES")
    log="$work/sta_$corner.log"
    CORNER_LIBERTY="$liberty" FLOW_RESULTS="$results" \
        openroad -no_init -no_splash -exit "$work/corner_sta.tcl" > "$log" 2>&1 \
        || fail "timing at the $corner corner stopped, see $log"
    setup[$corner]=$(figure setup_slack "$log")
    hold[$corner]=$(figure hold_slack "$log")
done

# detailed-route drc
route_log="$(flow_var LOG_DIR)/5_2_route.log"
drc_report="$(flow_var REPORTS_DIR)/5_route_drc.rpt"
[ -f "$route_log" ] || fail "no detailed-route log $route_log"
[ -f "$drc_report" ] || fail "no detailed-route drc report $drc_report"
grep -q 'DRT-0198.*Complete detail routing' "$route_log" || fail "detailed routing did not complete in $route_log"
last=$(grep 'DRT-0199' "$route_log" | tail -1 || true)
[[ $last =~ Number\ of\ violations\ =\ ([0-9]+)\.$ ]] || fail "no final violation count in $route_log"
violations=${BASH_REMATCH[1]}
listed=$(grep -c 'violation type:' "$drc_report" || true)
[ "$listed" -eq "$violations" ] || fail "$route_log counts $violations violations, $drc_report lists $listed"

# picture of the routed block
klayout -zz -r "$root/layout/render.py" -rd layers=routing -rd size=640 \
    -rd gds="$results/6_final.gds" -rd png="$work/seq_flow.png" > "$work/render.log" 2>&1 \
    || fail "the render stopped, see $work/render.log"

echo "setup_slack_slow_ns = ${setup[slow]}"
echo "hold_slack_fast_ns = ${hold[fast]}"
echo "setup_slack_fast_ns = ${setup[fast]}"
echo "hold_slack_slow_ns = ${hold[slow]}"
echo "route_violations = $violations"
