#!/bin/bash
# ------------------------------------------------------------------------------
# run.sh   controller testbench on RTL and gate netlists
# ------------------------------------------------------------------------------

set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$root/build/tests/ctrl
cells=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
rtl=$root/rtl/bgr_ctrl.sv
gate=$root/build/rtl/bgr_ctrl.v
routed=$root/build/flow/results/sky130hd/bgr_ctrl/base/6_final.v
bench=$root/tests/ctrl/bgr_ctrl_tb.sv

passed=0
failed=0

fail() {
    echo "FAIL: $1"
    failed=$((failed + 1))
}

# run one compiled bench and add its tally
tally() {
    local name=$1 log=$work/$1.log line
    vvp -n "$work/$name.vvp" > "$log" 2>&1
    local status=$?
    grep -E "^(FAIL|note)" "$log"
    line=$(grep -E "^[0-9]+ passed, [0-9]+ failed$" "$log" | tail -n 1)
    if [ -z "$line" ]; then
        fail "$name bench printed no tally (see $log)"
        return
    fi
    echo "$name: $line"
    set -- $line
    passed=$((passed + $1))
    failed=$((failed + $3))
    if [ "$status" -ne 0 ] && [ "$3" -eq 0 ]; then
        fail "$name bench exited with status $status"
    fi
}

mkdir -p "$work"

# RTL
if iverilog -g2012 -o "$work/rtl.vvp" "$rtl" "$bench"; then
    tally rtl
else
    fail "RTL does not compile"
fi

# synthesised and routed netlists with the kit cell models
netlist() {
    local name=$1 path=$2 remedy=$3
    if [ -z "${PDK_ROOT:-}" ] || [ ! -r "$cells/sky130_fd_sc_hd.v" ]; then
        fail "kit cell models not found under \$PDK_ROOT ($cells)"
    elif [ ! -r "$path" ]; then
        fail "$path is missing, run: $remedy"
    elif [ "$path" -ot "$rtl" ]; then
        fail "$path is older than $rtl, run: $remedy"
    elif iverilog -g2012 -DGATE -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$work/$name.vvp" \
            "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$path" "$bench"; then
        tally "$name"
    else
        fail "$name netlist does not compile with the kit cell models"
    fi
}

netlist gate "$gate" "TMPDIR=/tmp yosys -c scripts/synth_ctrl.tcl"
netlist routed "$routed" "make flow"

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
