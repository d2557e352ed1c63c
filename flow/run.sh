#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT

fail() {
    echo "flow/run.sh: $*" >&2
    exit 1
}

# SYNTHESIS
make -s -C "$root" seq >/dev/null || fail "make seq failed"

# FLOW
# The flow does not see a change in the hook scripts, so every run starts afresh
mkdir -p "$work"
rm -rf "$work/objects" "$work/results" "$work/logs" "$work/reports"
start=$(date +%s)
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    FLOW_HOME="$FLOW_HOME" NUM_CORES=2 finish > "$work/flow.log" 2>&1 \
    || { tail -30 "$work/flow.log"; fail "the flow failed, see $work/flow.log"; }
echo "flow run time: $(( $(date +%s) - start )) s"

results=$work/results/ihp-sg13g2/sram_seq/base
reports=$work/reports/ihp-sg13g2/sram_seq/base
route_log=$work/logs/ihp-sg13g2/sram_seq/base/5_2_route.log
for file in "$results/6_final.v" "$results/6_final.spef" "$reports/5_route_drc.rpt" "$route_log"; do
    [ -f "$file" ] || fail "missing $file"
done

# ROUTING VIOLATIONS
# The DRC report is empty when the router ends clean, so its count is held against the
# router's last tally. The last antenna count is that of the check after the repairs.
drc=$(grep -c '^violation type' "$reports/5_route_drc.rpt" || true)
tally=$(sed -n 's/.*\[INFO DRT-0199\] *Number of violations = \([0-9]*\)\..*/\1/p' "$route_log" | tail -1)
[ -n "$tally" ] || fail "no violation count from the detailed router in $route_log"
[ "$tally" -eq "$drc" ] || fail "the router ends with $tally violations but its report lists $drc"
antenna=$(sed -n 's/.*\[INFO ANT-0002\] Found \([0-9]*\) net violations\..*/\1/p' "$route_log" | tail -1)
[ -n "$antenna" ] || fail "no antenna count in $route_log"

# ROUTED TIMING
setup=
hold=
for corner in slow fast; do
    log=$work/sta_routed_$corner.log
    SEQ_FLOW_CORNER=$corner SEQ_FLOW_RESULTS=$results SEQ_FLOW_SDC="$root/flow/constraint.sdc" \
        sta -no_init -exit "$root/flow/sta_routed.tcl" > "$log" 2>&1 || fail "sta failed at $corner, see $log"
    ! grep -q '^Error' "$log" || fail "sta reported an error at $corner, see $log"
    line=$(grep "^corner $corner setup " "$log") || fail "sta printed no slack at $corner, see $log"
    echo "$line"
    setup=$(echo "$line" | awk -v worst="$setup" '{ print (worst == "" || $4 < worst) ? $4 : worst }')
    hold=$(echo "$line" | awk -v worst="$hold" '{ print (worst == "" || $6 < worst) ? $6 : worst }')
done

for figure in "$setup" "$hold"; do
    echo "$figure" | grep -Eq '^-?[0-9]+\.[0-9]+$' || fail "slack '$figure' is not a number"
done

echo "route_violations = $((drc + antenna))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
