#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# crossings.sh   Block benches and loop at the range crossings
# ----------------------------------------------------------------------------
# The loops start first, at nice 5, and the block benches run beside them
# BLOCK_JOBS at a time. Each run is its own process group, so one can be
# stopped alone. A run's output is build/crossings/CORNER/BENCH.log, and
# build/crossings/CORNER/line/delay_line.log for the drawn line's own
# configuration, which holds the line_slow_end row.
set -uo pipefail

export signoff=${SIGNOFF:-signoff}
export status_file=build/crossings/status.txt
block_jobs=${BLOCK_JOBS:-2}
corners=(ss_n40C_1v71 ff_125C_1v71 ff_n40C_1v89_rc_high ss_125C_1v71_rc_low)
blocks=(delay_line in_buffer line_input tap_convert tap_mux out_buffer start_gate pfd
        charge_pump loop_cap edge_detect div8 rail_detect replica_bias delay_cell)

run() {
    local config=$1 corner=$2 bench=$3 out=build/crossings/$2/$4
    mkdir -p "$(dirname "$out")"
    setsid "$signoff" sim "$config" "$bench" --corner "$corner" --out "$out" > "$out.log" 2>&1
    echo "$corner $4 exit $?" >> "$status_file"
}
export -f run

mkdir -p build/crossings
: > "$status_file"

# Loops first
for corner in "${corners[@]}"; do
    nice -n 5 bash -c 'run crossings/crossings.toml "$0" loop loop' "$corner" &
done

# Block benches beside them
for corner in "${corners[@]}"; do
    for bench in "${blocks[@]}"; do
        echo "crossings/crossings.toml $corner $bench $bench"
    done
    echo "crossings/crossings_line.toml $corner delay_line line/delay_line"
done | xargs -P "$block_jobs" -n 4 bash -c 'run "$0" "$1" "$2" "$3"'
wait

sort "$status_file"
! grep -qv " exit 0$" "$status_file"
