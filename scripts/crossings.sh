#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# crossings.sh   short benches at the crossings of the ranges
# ------------------------------------------------------------------------------
# Each crossing runs from its own copy of the configuration, so that the four
# run in parallel without sharing a run folder. The lines that the benches
# print go to build/crossings/NAME.log.
set -u
cd "$(dirname "$0")/.."
out=build/crossings
mkdir -p "$out"

# name, corner, condition
crossings=(
    "ss_hot_low   ss_cold  --at temp=85"
    "ff_hot_low   ff_hot   --at vdd=1.62"
    "ff_cold_high ff_hot   --at temp=-20"
    "ss_cold_high ss_cold  --at vdd=1.98"
)

run() {
    local name=$1 corner=$2 bench
    shift 2
    local at=("$@")
    cp signoff/bgr.toml "$out/$name.toml"
    : > "$out/$name.log"
    for bench in psrr loop enstart slowramp linestep load phase phase_en; do
        signoff sim "$out/$name.toml" "$bench" --corner "$corner" "${at[@]}" >> "$out/$name.log" 2>&1 \
            || echo "$bench exited non-zero: a row missed or the run failed" >> "$out/$name.log"
    done
    signoff sim "$out/$name.toml" trim --corner "$corner" "${at[@]}" --samples 2 >> "$out/$name.log" 2>&1 \
        || echo "trim exited non-zero: a row missed or the run failed" >> "$out/$name.log"
}

for line in "${crossings[@]}"; do
    run $line &
done
wait
grep -h "" "$out"/*.log
