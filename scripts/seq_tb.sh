#!/usr/bin/env bash
# citrel sequencer bench

set -euo pipefail
cd "$(dirname "$0")/.."

PDK_ROOT=${PDK_ROOT:-/opt/pdk}
BENCH=tests/seq/citrel_seq_tb.sv
RTL=rtl/citrel_seq.sv
NETLIST=build/seq/citrel_seq.v
CELL_MODELS=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
OUT=build/seq_tb
SEEDS=(1 2 3 4)

fail() {
    echo "seq_tb: $*" >&2
    exit 1
}

# check the tools and the kit
for tool in make yosys python3 iverilog vvp verilator; do
    command -v "$tool" >/dev/null || fail "$tool not found"
done
for model in primitives.v sky130_fd_sc_hd.v; do
    [ -f "$CELL_MODELS/$model" ] || fail "$CELL_MODELS/$model not found"
done

# synthesise the netlist
echo "seq_tb: synthesising $NETLIST"
make -s build/seq/citrel_seq.spice PDK_ROOT="$PDK_ROOT" || fail "synthesis failed"
[ -f "$NETLIST" ] || fail "$NETLIST was not written"

# compile the three builds
rm -rf "$OUT"
mkdir -p "$OUT"
echo "seq_tb: compiling RTL and gates with Icarus"
iverilog -g2012 -o "$OUT/rtl.vvp" "$BENCH" "$RTL" \
    || fail "Icarus RTL compile failed"
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$OUT/gates.vvp" "$BENCH" "$NETLIST" \
    "$CELL_MODELS/primitives.v" "$CELL_MODELS/sky130_fd_sc_hd.v" \
    || fail "Icarus gate-level compile failed"

# Verilator has two states, so --x-initial-edge is given to deliver the
# time-zero edges that assert the asynchronous reset, as in silicon.
echo "seq_tb: compiling RTL with Verilator"
verilator --binary --timing -j 1 --x-initial-edge -Wno-ZERODLY \
    --top-module citrel_seq_tb -Mdir "$OUT/verilator" "$BENCH" "$RTL" \
    > "$OUT/verilator_build.log" 2>&1 \
    || { tail -20 "$OUT/verilator_build.log" >&2; fail "Verilator compile failed"; }

total_failures=0
total_unknowns=0

# run one simulation and add up its counts
run() {
    local name=$1 counts_unknowns=$2
    shift 2
    local log="$OUT/$name.log"
    local status=0
    "$@" > "$log" 2>&1 || status=$?
    local done_line
    done_line=$(grep "^citrel_seq_tb: done at" "$log" || true)
    if [ "$status" -ne 0 ] || [ -z "$done_line" ]; then
        tail -20 "$log" >&2
        fail "$name did not finish (exit $status)"
    fi
    local checks failures unknowns
    checks=$(sed -E 's/.*checks ([0-9]+).*/\1/' <<< "$done_line")
    failures=$(sed -E 's/.*failures ([0-9]+).*/\1/' <<< "$done_line")
    unknowns=$(sed -E 's/.*unknown_outputs ([0-9]+).*/\1/' <<< "$done_line")
    [[ "$checks" =~ ^[0-9]+$ && "$failures" =~ ^[0-9]+$ && "$unknowns" =~ ^[0-9]+$ ]] \
        || fail "cannot read the counts of $name"
    [ "$checks" -gt 0 ] || fail "$name made no checks"
    echo "seq_tb: $name: $checks checks, $failures failed, $unknowns unknown"
    grep "^FAIL" "$log" | head -5 || true
    total_failures=$((total_failures + failures))
    if [ "$counts_unknowns" = yes ]; then
        total_unknowns=$((total_unknowns + unknowns))
    fi
}

# Icarus, RTL and gates, en starting at 0, 1, x and z
for seed in "${SEEDS[@]}"; do
    for en_start in 0 1 2 3; do
        run "icarus_rtl_s${seed}_e${en_start}" yes vvp -n "$OUT/rtl.vvp" +seed="$seed" +en_start="$en_start"
        run "icarus_gates_s${seed}_e${en_start}" yes vvp -n "$OUT/gates.vvp" +seed="$seed" +en_start="$en_start"
    done
done

# Verilator, RTL, en starting at 0 and 1
for seed in "${SEEDS[@]}"; do
    for en_start in 0 1; do
        run "verilator_rtl_s${seed}_e${en_start}" no "$OUT/verilator/Vcitrel_seq_tb" +seed="$seed" +en_start="$en_start"
    done
done

echo "failures = $total_failures"
echo "unknown_outputs = $total_unknowns"
