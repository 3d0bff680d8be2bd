#!/bin/bash
set -euo pipefail

root=$(pwd)
out=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
work=$out/orfs
results=$work/results/ihp-sg13g2/th_seq/base
reports=$work/reports/ihp-sg13g2/th_seq/base
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1)

fail() {
    echo "flow: $1" >&2
    exit 1
}

# A calling make would pass on its jobs and command-line variables.
unset MAKEFLAGS MFLAGS MAKELEVEL

mkdir -p "$out"
rm -rf "$work"

# PLACE AND ROUTE
"${orfs[@]}" finish >"$out/flow.log" 2>&1 || fail "ORFS stopped, see $out/flow.log"
test -s "$results/6_final.odb" || fail "no 6_final.odb"
test -s "$results/6_final.spef" || fail "no 6_final.spef"

# ROUTING DRC
# The report is empty when routing is clean, so its count must agree with
# the route step's own metric before it is believed.
report=$reports/5_route_drc.rpt
test -f "$report" || fail "no detailed route DRC report"
drc=$(grep -c '^violation type:' "$report" || true)
metric=$(sed -n 's/.*"detailedroute__route__drc_errors": *\([0-9]\+\).*/\1/p' \
    "$work/logs/ihp-sg13g2/th_seq/base/5_2_route.json")
test "$drc" = "$metric" || fail "DRC report counts ${drc:-none}, route metric ${metric:-none}"

# TIMING AND ANTENNAS
cat >"$out/sta.tcl" <<'TCL'
read_db $::env(RESULTS)/6_final.odb
foreach lib $::env(LIBS) { read_liberty $lib }
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

report_checks -path_delay min_max -digits 3
foreach {side check} {max setup min hold} {
    set slack [sta::time_sta_ui [sta::worst_slack_cmd $side]]
    if {abs($slack) > 1e6} { error "no constrained $check path" }
    puts "result $check $slack"
}
puts "result antennas [check_antennas]"
TCL

slack=""
antennas=""
for corner in slow fast; do
    upper=${corner^^}
    libs=$("${orfs[@]}" -s "print-${upper}_LIB_FILES" | sed -n "s/^${upper}_LIB_FILES: //p")
    test -n "$libs" || fail "no $corner Liberty"
    log=$out/sta_$corner.log
    RESULTS=$results LIBS=$libs SDC=$root/flow/th_seq.sdc \
        openroad -no_init -threads 1 -exit "$out/sta.tcl" >"$log" 2>&1 ||
        fail "timing at $corner stopped, see $log"
    for check in setup hold; do
        value=$(sed -n "s/^result $check \(\S\+\)$/\1/p" "$log")
        test -n "$value" || fail "no $check slack at $corner"
        slack=$(awk -v a="$value" -v b="${slack:-$value}" 'BEGIN { print (a < b ? a : b) }')
    done
    count=$(sed -n 's/^result antennas \([0-9]\+\)$/\1/p' "$log")
    test -n "$count" || fail "no antenna count at $corner"
    antennas=$((count > ${antennas:-0} ? count : ${antennas:-0}))
done

printf "slack_ns = %.4f\n" "$slack"
echo "violations = $((drc + antennas))"
