#!/usr/bin/env bash
# citrel sequencer place and route

set -euo pipefail
cd "$(dirname "$0")/.."
ROOT=$(pwd)

PDK_ROOT=${PDK_ROOT:-/opt/pdk}
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
CONFIG=$ROOT/flow/citrel_seq/config.mk
OUT=$ROOT/build/seq_flow
RESULTS=$OUT/results/sky130hd/citrel_seq/base
REPORTS=$OUT/reports/sky130hd/citrel_seq/base
LOGS=$OUT/logs/sky130hd/citrel_seq/base
LIB_DIR=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() {
    echo "seq_flow: $*" >&2
    exit 1
}

# check the tools and the kit
for tool in make yosys openroad klayout python3; do
    command -v "$tool" >/dev/null || fail "$tool not found"
done
[ -f "$FLOW_HOME/Makefile" ] || fail "no flow in $FLOW_HOME"
[ -d "$LIB_DIR" ] || fail "$LIB_DIR not found"

# Run the flow in its own build folder, so that nothing is written under
# FLOW_HOME. TMPDIR is set because Yosys's ABC keeps its scratch folders there.
rm -rf "$OUT"
mkdir -p "$OUT"
export PDK_ROOT FLOW_HOME
export TMPDIR=/tmp
export OPENROAD_EXE=$(command -v openroad)
export OPENSTA_EXE=$(command -v sta || command -v openroad)
export YOSYS_EXE=$(command -v yosys)

# run the stock flow
echo "seq_flow: running the flow in build/seq_flow (log in build/seq_flow/flow.log)"
start=$SECONDS
(cd "$OUT" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$CONFIG" WORK_HOME=. finish 2>&1) \
    | tee "$OUT/flow.log" \
    | awk '/^Running .*, stage / {print "seq_flow: stage " $NF; fflush()}' \
    || { tail -30 "$OUT/flow.log" >&2; fail "the flow failed"; }
for file in 6_final.odb 6_final.sdc 6_final.spef 6_final.gds; do
    [ -s "$RESULTS/$file" ] || fail "the flow wrote no $file"
done
echo "seq_flow: flow finished in $((SECONDS - start)) s"

# time each corner alone
time_corner() {
    local corner=$1 liberty=$2
    local log="$OUT/sta_$corner.log"
    echo "seq_flow: timing the $corner corner with $(basename "$liberty")"
    RESULTS=$RESULTS LIBERTY=$liberty openroad -no_init -threads 1 -exit \
        "$ROOT/flow/citrel_seq/sta.tcl" > "$log" 2>&1 \
        || { tail -20 "$log" >&2; fail "timing at $corner failed"; }
    if grep -q "^\[ERROR" "$log"; then
        grep "^\[ERROR" "$log" >&2
        fail "timing at $corner reported errors"
    fi
    setup=$(awk '/^worst slack max/ {print $4}' "$log")
    hold=$(awk '/^worst slack min/ {print $4}' "$log")
    for value in "$setup" "$hold"; do
        [[ "$value" =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "cannot read a slack at $corner from $log"
        awk -v slack="$value" 'BEGIN {exit !(slack < 1e6 && slack > -1e6)}' \
            || fail "slack $value at $corner is not a timed path"
    done
    echo "setup_${corner}_ns = $setup"
    echo "hold_${corner}_ns = $hold"
}
time_corner slow "$LIB_DIR/sky130_fd_sc_hd__ss_100C_1v60.lib"
time_corner fast "$LIB_DIR/sky130_fd_sc_hd__ff_n40C_1v95.lib"

# count routing and antenna violations
route_metrics=$LOGS/5_2_route.json
[ -f "$route_metrics" ] || fail "no routing metrics $route_metrics"
read -r drc antennas < <(python3 - "$route_metrics" <<'PYTHON'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(metrics["detailedroute__route__drc_errors"], metrics["detailedroute__antenna__violating__nets"])
PYTHON
) || fail "cannot read the violation counts from $route_metrics"
[[ "$drc" =~ ^[0-9]+$ && "$antennas" =~ ^[0-9]+$ ]] || fail "cannot read the violation counts from $route_metrics"

# cross-check against the reports, which are empty when clean
listed=$(grep -c "violation type" "$REPORTS/5_route_drc.rpt" || true)
[ "$listed" -eq "$drc" ] || fail "5_route_drc.rpt lists $listed violations, the metrics $drc"
if [ -s "$REPORTS/drt_antennas.log" ]; then
    grep -q "Found $antennas net violations" "$REPORTS/drt_antennas.log" \
        || fail "drt_antennas.log disagrees with the metrics ($antennas nets)"
fi

echo "seq_flow: $drc routing DRC and $antennas antenna violations"
echo "violations = $((drc + antennas))"
