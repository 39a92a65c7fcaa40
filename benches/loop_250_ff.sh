#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# loop_250_ff.sh   Transistor loop at 250 MHz at ff, from RELEASE
# ----------------------------------------------------------------------------
set -euo pipefail
shopt -s inherit_errexit

root=$(pwd)
header=${SIGNOFF_HEADER:?run through signoff, which sets SIGNOFF_HEADER}
netlist=${SIGNOFF_NETLIST:?run through signoff, which sets SIGNOFF_NETLIST}
work=${SIGNOFF_DIR:?run through signoff, which sets SIGNOFF_DIR}
[ "${SIGNOFF_CORNER:-}" = ff_n40C_1v89 ] ||
    { echo "error: loop_250_ff runs at ff_n40C_1v89 only, not at ${SIGNOFF_CORNER:-no corner}" >&2; exit 1; }
measure=$root/build/bin/colvane-measure
model=$root/build/bin/colvane-model
for tool in "$measure" "$model"; do
    [ -x "$tool" ] || { echo "error: $tool is missing; run make first" >&2; exit 1; }
done
command -v iverilog >/dev/null || { echo "error: iverilog is not installed" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Presets
# ----------------------------------------------------------------------------
# Tap 10 and code 7 are what the model picks at 250 MHz at ff, checked below.
# With the PFD held in reset (tap 10, code 7, on the supply network) the
# spine meets the reference at vctrl 970 mV and runs 119 ps ahead at 978 mV,
# about 14.6 ps/mV. Starting 9 mV above that puts the spine about 130 ps
# ahead, so the PFD's held UP side lets go before the reference edge and the
# first DOWN pulse ends on it, while the first audit still sees the spine
# inside the audit guard (165 ps). The locked loop sits near 100 ps ahead
# here, so a start closer to it would leave little offset to settle.
tap=10
code=7
start_vctrl=0.979

# ----------------------------------------------------------------------------
# Timing of the run
# ----------------------------------------------------------------------------
# RELEASE comes on the clk_div8 edge near 34.7 ns. Lock takes two good audits
# and four more at full current, 96 reference cycles, so the earliest lock
# is near 420 ns. The final window holds the 16 reference edges from 426 to
# 486 ns, one whole pattern of the audits.
period=4e-9           # 250 MHz
first_edge=2e-9
edge=100e-12
lead=25e-12           # latency file starts this long before the first reference edge after release
window_from=424e-9
stop=492e-9
max_step=20p          # 200 steps a cycle
logic_delay=400p
input_delay=1p
settling_edges=30
threshold=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')
vvp=colvane_loop_cosim.vvp

source "$root/benches/loop/deck.sh"

# ----------------------------------------------------------------------------
# Model parameters, beside the transistor run
# ----------------------------------------------------------------------------
params=$work/params.txt
rm -f "$params"
"$root/benches/characterise.sh" "$params" > "$work/characterise.log" 2>&1 &
characterise=$!
trap 'kill "$characterise" 2> /dev/null || true' EXIT

# ----------------------------------------------------------------------------
# Closed loop from RELEASE
# ----------------------------------------------------------------------------
# soft is held low, so the pump runs at full current from the release, as in
# the model's step after lock.
build_logic "$tap" "$code"
{
    deck_head "Colvane loop_250_ff at $SIGNOFF_CORNER" "$root/circuits/colvane.sp" network
    held_pins "$tap" "$code"
    logic_bridges
    logic_outputs
    echo ".ic v(xdut.vctrl)=$start_vctrl"
    control_block "save v(ref_in) v(spine_fb) v(xdut.up) v(xdut.dn) v(xdut.vctrl) v(vss) v(startb_source) v(locked) v(rail_lo)
tran 5p $stop 0 $max_step
let vctrl_local = v(xdut.vctrl) - v(vss)
let up_local = v(xdut.up) - v(vss)
let dn_local = v(xdut.dn) - v(vss)
meas tran vctrl_lock avg vctrl_local from=$window_from to=$stop
meas tran locked_end_level find v(locked) at=$stop
set numdgt=12
set wr_singlescale
set wr_vecnames
wrdata $work/loop.txt v(ref_in) v(spine_fb) v(startb_source) v(locked) v(rail_lo) vctrl_local up_local dn_local"
} > "$work/loop.sp"
run_deck loop
grep -q "cosim: .*presets written" "$work/loop.log" || { echo "error: the logic never loaded its presets" >&2; exit 1; }
grep -oE "cosim: [0-9.]+ ns: .*" "$work/loop.log"
check_release loop
data=$work/loop.txt
latency_copy loop "$data"

# ----------------------------------------------------------------------------
# Start
# ----------------------------------------------------------------------------
release=$(edges_of "$data" "v(startb_source)" rise 0 | head -n 1)
anchor=$(edges_of "$data" "v(ref_in)" rise "$release" | head -n 1)
ahead=$(edges_of "$data" "v(spine_fb)" rise "$(awk -v t="$anchor" -v p="$period" 'BEGIN { printf "%.6e", t - p }')" |
    awk -v t="$anchor" '$1 < t { last = $1 } END { print last }')
start_error_ps=$(awk -v s="$ahead" -v a="$anchor" 'BEGIN { printf "%.2f", (s - a) * 1e12 }')
start_vctrl_mv=$(awk -v t="$release" 'NR == 1 { for (c = 1; c <= NF; c++) if ($c == "vctrl_local") col = c; next }
    $1 >= t { printf "%.1f", $col * 1e3; found = 1; exit } END { if (!found) exit 1 }' "$data") ||
    { echo "error: no vctrl at the release" >&2; exit 1; }

down_start=$(edges_of "$data" dn_local rise "$release" | head -n 1)
down_end=$(edges_of "$data" dn_local fall "$down_start" | head -n 1)
up_start=$(edges_of "$data" up_local rise "$release" | head -n 1)

echo "start: RELEASE from preset codes (release_entry), tap $tap, code $code, soft held low," \
     "vctrl preset $(awk -v v="$start_vctrl" 'BEGIN { printf "%.1f", v * 1e3 }') mV," \
     "spine ${start_error_ps#-} ps $(awk -v e="$start_error_ps" 'BEGIN { print (e < 0) ? "ahead of" : "behind" }')" \
     "the reference at $(awk -v t="$anchor" 'BEGIN { printf "%.2f", t * 1e9 }') ns"
echo "release_ns = $(awk -v t="$release" 'BEGIN { printf "%.2f", t * 1e9 }')"
echo "start_vctrl_mv = $start_vctrl_mv"
echo "start_phase_error_ps = $start_error_ps"
echo "first_down_ps = $(awk -v a="$down_start" -v b="$down_end" 'BEGIN { printf "%.1f", (b - a) * 1e12 }')"
echo "first_pulse_down = $(awk -v d="$down_start" -v u="$up_start" 'BEGIN { print (d < u) ? 1 : 0 }')"

# ----------------------------------------------------------------------------
# Lock, as the loop bench reads it
# ----------------------------------------------------------------------------
declared=$(awk -v t="$release" 'NR == 1 { for (c = 1; c <= NF; c++) if ($c == "v(locked)") col = c; next }
    $1 >= t && $col > v { print $1; exit }' v="$threshold" "$data")
# ngspice's progress lines can run into the logic's trace, so the trace is
# read wherever it starts on a line.
held=$(grep -oE "state (RELEASE|LOCKED) tap [0-9]+ code [0-9]+" "$work/loop.log" | tail -n 1)
logic_tap=$(awk '{ print $4 }' <<< "$held")
logic_code=$(awk '{ print $6 }' <<< "$held")
echo "tap = $logic_tap"
echo "cap_code = $logic_code"

locked=0
if [ -n "$declared" ]; then
    lost=$(awk -v t="$declared" -v v="$threshold" 'NR == 1 { for (c = 1; c <= NF; c++) if ($c == "v(locked)") col = c; next }
        $1 > t && $col < v { print $1; exit }' "$data")
    end_level=$(level_at loop locked_end)
    [ -z "$lost" ] && [ "$end_level" = 1 ] && [ "$logic_tap" = "$tap" ] && [ "$logic_code" = "$code" ] && locked=1
    [ -z "$lost" ] || echo "lock lost at $(awk -v t="$lost" 'BEGIN { printf "%.1f", t * 1e9 }') ns"
    echo "lock_time_ns = $(awk -v d="$declared" -v r="$release" 'BEGIN { printf "%.1f", (d - r) * 1e9 }')"
    echo "lock_time_cycles = $(awk -v d="$declared" -v r="$release" -v p="$period" 'BEGIN { printf "%.0f", (d - r) / p }')"
    if awk -v d="$declared" -v w="$window_from" 'BEGIN { exit !(d > w) }'; then
        echo "lock was declared at $(awk -v t="$declared" 'BEGIN { printf "%.1f", t * 1e9 }') ns, inside the final window"
    fi
else
    echo "the logic declared no lock by $(awk -v t="$stop" 'BEGIN { printf "%.0f", t * 1e9 }') ns"
fi

# ----------------------------------------------------------------------------
# Final window
# ----------------------------------------------------------------------------
final=$(latency_of loop "$window_from" "$stop")
latency_ps=$(field "$final" latency_ps)
error_ps=$(field "$final" static_phase_error_ps)
settled_ps=$(awk -v l="$latency_ps" -v p="$period" 'BEGIN { printf "%.3f", l - p * 1e12 * int(l / (p * 1e12) + 0.5) }')
vctrl_lock_mv=$(awk -v x="$(value_of loop vctrl_lock)" 'BEGIN { printf "%.1f", x * 1e3 }')
rail_lo_level=$(awk -v t="$release" -v v="$threshold" 'NR == 1 { for (c = 1; c <= NF; c++) if ($c == "v(rail_lo)") col = c; next }
    $1 >= t && $col > v { high = 1 } END { if (col == "") exit 1; print high + 0 }' "$data") ||
    { echo "error: no rail_lo in $data" >&2; exit 1; }

echo "latency_ps = $latency_ps"
echo "window_edges = $(field "$final" edges)"
echo "lock_vctrl_mv = $vctrl_lock_mv"
echo "rail_lo_raised = $rail_lo_level"
echo "locked = $locked"
echo "latency_periods = $(field "$final" latency_periods)"
echo "static_phase_error_ps = $(awk -v e="$error_ps" 'BEGIN { printf "%.2f", (e < 0) ? -e : e }')"
echo "dj_pp_ps = $(field "$final" dj_pp_ps)"

# ----------------------------------------------------------------------------
# Model: tap and code at 250 MHz, then the start beside a step of the same size
# ----------------------------------------------------------------------------
if ! wait "$characterise"; then
    echo "error: benches/characterise.sh failed, see $work/characterise.log" >&2
    tail -n 20 "$work/characterise.log" >&2
    exit 1
fi
[ -s "$params" ] || { echo "error: benches/characterise.sh wrote no $params" >&2; exit 1; }

rail_lo_trip_mv=$(awk '$1 == "rail_lo_trip_mv" && $2 == "=" { print $3; found = 1 } END { if (!found) exit 1 }' "$params") ||
    { echo "error: $params gives no rail_lo_trip_mv" >&2; exit 1; }
echo "rail_lo_trip_mv = $rail_lo_trip_mv"
echo "rail_lo_margin_mv = $(awk -v v="$vctrl_lock_mv" -v t="$rail_lo_trip_mv" 'BEGIN { printf "%.1f", v - t }')"

# A cold start at 250 MHz: the tap and code that the model's logic locks on
printf 'freq 250\nend 3000\n' > "$work/cold_250.txt"
"$model" replay "$params" "$work/cold_250.txt" --trace > "$work/cold_250.out" 2> "$work/cold_250.err" ||
    { echo "error: colvane-model replay failed: $(cat "$work/cold_250.err")" >&2; exit 1; }
model_lock=$(grep -m1 -E " state 4 .* locked 1 " "$work/cold_250.out") ||
    { echo "error: the model did not lock from a cold start at 250 MHz" >&2; exit 1; }
model_tap=$(sed -E 's/.* tap ([0-9]+) cap ([0-9]+) .*/\1/' <<< "$model_lock")
model_code=$(sed -E 's/.* tap ([0-9]+) cap ([0-9]+) .*/\2/' <<< "$model_lock")
echo "model_tap = $model_tap"
echo "model_code = $model_code"
echo "model_lock_vctrl_mv = $(sed -E 's/.* vctrl ([0-9.]+) mV.*/\1/' <<< "$model_lock")"
if [ "$model_tap" != "$tap" ] || [ "$model_code" != "$code" ]; then
    echo "error: the model locks on tap $model_tap, code $model_code at 250 MHz, not on the presets" >&2
    exit 1
fi

# The start is a phase offset that the loop removes edge by edge, as a
# reference step of the same size after lock. Each side's residual is the
# offset left after an edge: the transistor's error less its settled value,
# and the model's residual_ps.
offset_ps=$(awk -v e="$start_error_ps" -v s="$settled_ps" 'BEGIN { printf "%.3f", s - e }')
if awk -v o="$offset_ps" 'BEGIN { exit !(o < 20 && o > -20) }'; then
    echo "no settling_error_pct: the start lies only $offset_ps ps from the settled error"
    exit 0
fi
"$model" step "$params" --freq 250 --tap "$tap" --code "$code" --step-ps "$offset_ps" \
    > "$work/model_step.txt" 2> "$work/model_step.err" ||
    { echo "error: colvane-model step failed: $(cat "$work/model_step.err")" >&2; exit 1; }

spine=$(edges_of "$work/loop_latency.txt" "v(spine_fb)" rise 0)
reference=$(edges_of "$work/loop_latency.txt" "v(ref_in)" rise 0)
paste <(head -n "$settling_edges" <<< "$reference") <(head -n "$settling_edges" <<< "$spine") \
    <(grep -E "^cycle [0-9]+ error_ps " "$work/model_step.txt" | head -n "$settling_edges" | awk '{ print $6 }') |
    awk -v p="$period" -v s="$settled_ps" -v o="$offset_ps" -v want="$settling_edges" '
        NF == 3 { n++; transistor = s - (($2 - $1 - p) * 1e12); model = $3
                  printf "settling: cycle %d transistor_residual_ps %.2f model_residual_ps %.2f\n", n, transistor, model
                  t += (transistor < 0) ? -transistor : transistor; m += (model < 0) ? -model : model }
        END { if (n != want) { print "error: only " n " edges for the settling table" > "/dev/stderr"; exit 1 }
              printf "settling_offset_ps = %.2f\n", o
              printf "settling_transistor = %.3f\n", t / ((o < 0) ? -o : o)
              printf "settling_model = %.3f\n", m / ((o < 0) ? -o : o)
              printf "settling_error_pct = %.2f\n", 100 * ((m - t < 0) ? t - m : m - t) / t }' | tee "$work/settling.txt"
