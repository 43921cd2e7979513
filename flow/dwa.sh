#!/usr/bin/env bash
# ==============================================================================
# dwa.sh    takes dwa_top through the stock OpenROAD flow and times it
# ==============================================================================
# Runs OpenROAD-flow-scripts ($FLOW_HOME, sky130hd) on flow/dwa/config.mk with
# its work under build/flow/, then OpenSTA on the routed netlist and its
# extracted parasitics, once with each of the ss_100C_1v60, ss_n40C_1v60 and
# ff_n40C_1v95 Liberty files of sky130_fd_sc_hd.
# The last three lines are the figures:
#   route_violations = N    DRC violations after detailed routing
#   setup_slack_ns = X      worst setup or recovery slack of the three corners
#   hold_slack_ns = Y       worst hold or removal slack of the three corners
# It exits non-zero, before those lines, when a tool, a result or a report is
# missing or a step fails. Logs: build/flow/flow.log, build/flow/sta_*.log.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
config=$root/flow/dwa/config.mk
sdc=$root/flow/dwa/constraint.sdc
start=$(date +%s)

fail() {
    echo "dwa.sh: $*" >&2
    exit 1
}

# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] || fail "PDK_ROOT holds no sky130_fd_sc_hd Liberty"
for tool in make yosys openroad sta klayout python3; do
    command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------
# Every run starts from an empty work folder, so no earlier result stands in.
# The thread count is fixed so that runs on different machines are alike.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES=4 \
        > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "the flow failed (see build/flow/flow.log)"
fi
flow_done=$(date +%s)

results=$work/results/sky130hd/dwa/base
reports=$work/reports/sky130hd/dwa/base
logs=$work/logs/sky130hd/dwa/base
for file in "$results/6_final.v" "$results/6_final.spef" "$results/6_final.odb" "$results/6_final.gds" \
            "$reports/5_route_drc.rpt" "$logs/5_2_route.json"; do
    [ -f "$file" ] || fail "the flow left no ${file#"$root"/}"
done

# ------------------------------------------------------------------------------
# Violations after detailed routing
# ------------------------------------------------------------------------------
# The router writes one entry for each violation, each starting with its type,
# and leaves the report empty when there is none. Its metrics hold the count
# too, and the two must agree.
violations=$(grep -c '^[[:space:]]*violation type:' "$reports/5_route_drc.rpt" || true)
if [ "$violations" -eq 0 ] && grep -q '[^[:space:]]' "$reports/5_route_drc.rpt"; then
    fail "5_route_drc.rpt holds text but no violation entry that could be read"
fi
counted=$(python3 - "$logs/5_2_route.json" <<'EOF'
import json
import sys

metrics = json.load(open(sys.argv[1]))
value = metrics.get("detailedroute__route__drc_errors")
if not isinstance(value, int):
    sys.exit("no detailedroute__route__drc_errors in the route metrics")
print(value)
EOF
) || fail "the route metrics can't be read"
[ "$counted" -eq "$violations" ] || fail "5_route_drc.rpt lists $violations violations, the route metrics $counted"

# ------------------------------------------------------------------------------
# OpenSTA, one Liberty at a time
# ------------------------------------------------------------------------------
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
setup=""
hold=""
for corner in ss_100C_1v60 ss_n40C_1v60 ff_n40C_1v95; do
    log=$work/sta_$corner.log
    if ! DWA_LIB=$libs/sky130_fd_sc_hd__$corner.lib DWA_NETLIST=$results/6_final.v \
         DWA_SPEF=$results/6_final.spef DWA_SDC=$sdc DWA_REPORT=$work/sta_$corner.rpt \
         sta -no_init -no_splash -exit "$root/flow/dwa/sta.tcl" > "$log" 2>&1; then
        cat "$log" >&2
        fail "OpenSTA failed at $corner (see build/flow/sta_$corner.log)"
    fi
    corner_setup=$(sed -n 's/^dwa_sta setup \(-\{0,1\}[0-9][0-9.]*\)$/\1/p' "$log")
    corner_hold=$(sed -n 's/^dwa_sta hold \(-\{0,1\}[0-9][0-9.]*\)$/\1/p' "$log")
    [ -n "$corner_setup" ] && [ -n "$corner_hold" ] || fail "OpenSTA printed no slacks at $corner"
    echo "dwa_flow: $corner setup slack $corner_setup ns, hold slack $corner_hold ns"
    setup=$(python3 -c "import sys; print(min(float(v) for v in sys.argv[1:]))" $setup $corner_setup)
    hold=$(python3 -c "import sys; print(min(float(v) for v in sys.argv[1:]))" $hold $corner_hold)
done

end=$(date +%s)
echo "dwa_flow: flow $((flow_done - start)) s, timing $((end - flow_done)) s, wall time $((end - start)) s"
echo "route_violations = $violations"
printf 'setup_slack_ns = %.3f\n' "$setup"
printf 'hold_slack_ns = %.3f\n' "$hold"
