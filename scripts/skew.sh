#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# skew.sh   short benches and trim at the skew process corners
# ------------------------------------------------------------------------------
# Both corners run in parallel, each in its own run folder. JOBS sets the
# cores of each corner's trim run, so the whole target uses 2 * JOBS cores.
set -u
cd "$(dirname "$0")/.."
out=build/skew
jobs=${JOBS:-2}
mkdir -p "$out"

run() {
    local corner=$1
    : > "$out/$corner.log"
    signoff sim scripts/skew.toml psrr loop enstart slowramp linestep load phase phase_en --corner "$corner" -j 1 \
        --out "$out/${corner}_short" >> "$out/$corner.log" 2>&1 \
        || echo "short benches exited non-zero: a row missed or the run failed" >> "$out/$corner.log"
    signoff sim scripts/skew.toml trim --corner "$corner" --samples 8 -j "$jobs" \
        --out "$out/${corner}_trim" >> "$out/$corner.log" 2>&1 \
        || echo "trim exited non-zero: a row missed or the run failed" >> "$out/$corner.log"
}

for corner in sf fs; do
    run "$corner" &
done
wait
grep -h "" "$out"/sf.log "$out"/fs.log
for log in "$out"/*_trim/spec/trim/*/command.log; do
    echo "$log: $(grep -E '^(slope|level|step[0-2])_code =' "$log" | tr '\n' ' ')"
done
