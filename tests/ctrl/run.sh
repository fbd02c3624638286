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

# Routed netlist with the cell delays of the flow's slow and fast corners.
# The flip-flops take their delay from the SDF, so UNIT_DELAY is left empty.
timed() {
    local results spef
    results=$(dirname "$routed")
    spef=$results/6_final.spef
    if ! command -v sta > /dev/null; then
        fail "OpenSTA (sta) not found for the timed runs"
        return
    elif [ ! -r "$spef" ] || [ "$spef" -ot "$rtl" ]; then
        fail "$spef is missing or stale, run: make flow"
        return
    elif ! RESULTS=$results SDF_DIR=$work sta -no_splash -exit "$root/scripts/sdf_ctrl.tcl" \
            > "$work/sdf.log" 2>&1; then
        fail "OpenSTA could not write the SDF (see $work/sdf.log)"
        return
    fi
    for corner in slow fast; do
        local pick=max
        [ "$corner" = fast ] && pick=min
        if ! python3 "$root/scripts/sdf_netlist.py" "$work/$corner.sdf" "$routed" \
                -o "$work/routed_$corner.v" --pick "$pick" > /dev/null; then
            fail "routed netlist could not take the $corner SDF"
        elif iverilog -g2012 -DGATE -DFUNCTIONAL -DUNIT_DELAY= -o "$work/routed_$corner.vvp" \
                "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$work/routed_$corner.v" "$bench"; then
            tally "routed_$corner"
        else
            fail "routed_$corner netlist does not compile with the kit cell models"
        fi
    done
}

timed

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
