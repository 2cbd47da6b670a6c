#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh              stock ORFS flow and sign-off timing of testmode
# ---------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
[[ -n "${SIGNOFF_DIR:-}" ]] && work=$SIGNOFF_DIR/flow
results=$work/results/sky130hd/testmode/base
reports=$work/reports/sky130hd/testmode/base
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"

# Stock flow from a clean folder
rm -rf "$work"
mkdir -p "$work"
make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" AWAROT_ROOT="$root" \
    WORK_HOME="$work" NUM_CORES="${FLOW_CORES:-2}" >"$work/flow.log" 2>&1 \
    || { tail -30 "$work/flow.log"; echo "flow failed, log in $work/flow.log"; exit 1; }
test -s "$results/6_final.odb" && test -s "$results/6_final.spef" \
    || { echo "flow left no routed design"; exit 1; }

# Timing, antennas and pin loads
FLOW_RESULTS="$results" FLOW_SDC="$root/flow/constraint.sdc" \
SLOW_LIB="$libs/sky130_fd_sc_hd__ss_100C_1v60.lib" \
FAST_LIB="$libs/sky130_fd_sc_hd__ff_n40C_1v95.lib" \
    openroad -no_init -no_splash -exit "$root/flow/report.tcl" >"$work/report.log" 2>&1 \
    || { tail -30 "$work/report.log"; echo "timing report failed"; exit 1; }
grep '^corner\|^load\|^timed endpoints' "$work/report.log"

# Figures
# The detailed router's count comes from its own report, and a missing or
# unreadable report prints no figure.
figure() { awk -v name="$1" '$1 == "FIGURE" && $2 == name { print $3 }' "$work/report.log"; }
setup=$(figure setup_slack_ns)
hold=$(figure hold_slack_ns)
antennas=$(figure antenna_violations)
drc=""
if [[ -f "$reports/5_route_drc.rpt" ]]; then
    drc=$(grep -c 'violation type:' "$reports/5_route_drc.rpt" || true)
fi

status=0
for value in "$setup" "$hold" "$antennas" "$drc"; do
    [[ "$value" =~ ^-?[0-9.]+$ ]] || status=1
done
[[ -n "$setup" ]] && echo "setup_slack_ns = $setup"
[[ -n "$hold" ]] && echo "hold_slack_ns = $hold"
if [[ "$drc" =~ ^[0-9]+$ && "$antennas" =~ ^[0-9]+$ ]]; then
    echo "route_violations = $(( drc + antennas ))"
fi
exit $status
