#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# acquisition.sh   Whole transistor acquisition at 500 MHz with the logic
# ----------------------------------------------------------------------------
# Runs under signoff as bench acquisition: SIGNOFF_HEADER, SIGNOFF_NETLIST and
# SIGNOFF_DIR come from the command. Prints figures as "name = number".
set -euo pipefail
shopt -s inherit_errexit

root=$(pwd)
header=${SIGNOFF_HEADER:?run through signoff, which sets SIGNOFF_HEADER}
netlist=${SIGNOFF_NETLIST:?run through signoff, which sets SIGNOFF_NETLIST}
work=${SIGNOFF_DIR:?run through signoff, which sets SIGNOFF_DIR}
measure=$root/build/bin/colvane-measure
[ -x "$measure" ] || { echo "error: $measure is missing; run make first" >&2; exit 1; }
command -v iverilog >/dev/null || { echo "error: iverilog is not installed" >&2; exit 1; }
model=$root/build/bin/colvane-model
[ -x "$model" ] || { echo "error: $model is missing; run make first" >&2; exit 1; }
source "$root/benches/loop/deck.sh"

# ----------------------------------------------------------------------------
# Block benches of the model, at this corner
# ----------------------------------------------------------------------------
# Only the model's run on the phase step needs them, so they run beside the
# transistor decks on a second thread, at a lower priority, and are waited
# for there. The loop deck is the bench's longest part, so this shortens the
# bench by the whole characterisation.
params=$work/params.txt
rm -f "$params"
nice -n 10 "$root/benches/characterise.sh" "$params" > "$work/characterise.log" 2>&1 &
characterise_pid=$!
trap 'pkill -P "$characterise_pid" 2> /dev/null || true; kill "$characterise_pid" 2> /dev/null || true' EXIT

# ----------------------------------------------------------------------------
# Timing of the run
# ----------------------------------------------------------------------------
period=2e-9           # 500 MHz
first_edge=2e-9       # reference starts after the bias has settled
edge=100e-12          # reference and logic output edges
try_stop=17.1e-9      # DETECT and VERIFY runs
try_read=17e-9
try_arm=9e-9
step_at=290e-9        # 100 ps phase step, 79.5 ns after the earliest lock of the logic (210.5 ns)
step_size=100e-12
stop=362e-9           # 30 reference cycles after the step and the final window
window=40e-9          # final window for the locked figures
soft_window=20e-9     # soft-mode error, before soft falls
lead=25e-12           # latency file starts this long before its first reference edge
max_step=10p
verify_offset=3       # VERIFY_OFFSET at reset

# Logic bridges. The logic's outputs follow clk_div8 by about a flip-flop's clock
# to output; the input bridges add only their least delay.
logic_delay=400p
input_delay=1p

threshold=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')

# ----------------------------------------------------------------------------
# DETECT and VERIFY on transistors
# ----------------------------------------------------------------------------
# The mux's enable registers can leave the operating point with another leg
# on, and the chosen leg then comes on at one of its own falling edges after
# that leg has dropped, up to about 2.7 periods later. VERIFY is therefore
# armed at 9 ns, two periods later than the logic's own timing needs.
try_start
chosen=$start_tap
code=$start_code
if [ "$chosen" = 0 ]; then
    echo "no tap fits at $SIGNOFF_CORNER: no_fit, the loop is not started"
    echo "locked = 0"
    exit 0
fi
echo "verify: chose tap $chosen, code $code"

# ----------------------------------------------------------------------------
# Logic for the loop run, with the VERIFY result as its presets
# ----------------------------------------------------------------------------
vvp=colvane_loop_cosim.vvp
build_logic "$chosen" "$code"

# ----------------------------------------------------------------------------
# Closed loop: the logic's SETUP, RELEASE and LOCKED, phase step, settle
# ----------------------------------------------------------------------------
# The logic's reset and its first SETUP cycles run on the wrapper's own clock
# (benches/cosim/colvane_loop_cosim.sv); the macro holds SETUP until the first
# clk_div8 edge after 10 ns, on which the logic enters RELEASE.
from=$(awk -v s="$stop" -v w="$window" 'BEGIN { printf "%.6e", s - w }')
waves="v(ref_in) v(spine_fb) v(xdut.up) v(xdut.dn) v(xdut.vctrl) v(soft) v(locked) v(startb)"
{
    deck_head "Colvane loop at $SIGNOFF_CORNER" "$root/circuits/colvane.sp" network
    logic_bridges
    logic_pins
    control_block "save $waves i(vsupply) v(xdut.vtop)
tran 5p $stop 0 $max_step
meas tran supply_current avg i(vsupply) from=$from to=$stop
meas tran vctrl_lock avg v(xdut.vctrl) from=$from to=$stop
meas tran vtop_lock avg v(xdut.vtop) from=$from to=$stop
meas tran locked_end_level find v(locked) at=$stop
set numdgt=12
set wr_singlescale
set wr_vecnames
wrdata $work/loop.txt $waves"
} > "$work/loop.sp"
run_deck loop
grep -q "cosim: .*presets written" "$work/loop.log" || { echo "error: the logic never loaded its presets" >&2; exit 1; }
trace=$(logic_trace loop)
echo "$trace"

data=$work/loop.txt

# ----------------------------------------------------------------------------
# Edges of the logic's outputs
# ----------------------------------------------------------------------------
releases=$(edges_or_none "$data" "v(startb)" rise 0)
release=$(head -n 1 <<< "$releases")
[ -n "$release" ] || { echo "error: the logic never released the loop" >&2; exit 1; }
declared=$(first_edge_of "$data" "v(locked)" rise "$release")
locked_end=$(level_at loop locked_end)

# Tap and code of the logic's own outputs at lock, or at its last release
if [ -n "$declared" ]; then
    held=$(grep -Em1 "^cosim: [0-9.]+ ns: state LOCKED " <<< "$trace") || held=""
else
    held=$(grep -E "^cosim: [0-9.]+ ns: state RELEASE " <<< "$trace" | tail -n 1) || held=""
fi
[ -n "$held" ] || { echo "error: the logic's trace holds no RELEASE or LOCKED state" >&2; exit 1; }
logic_tap=$(sed -E 's/.* tap ([0-9]+) code ([0-9]+) .*/\1/' <<< "$held")
logic_code=$(sed -E 's/.* tap ([0-9]+) code ([0-9]+) .*/\2/' <<< "$held")
echo "tap = $logic_tap"
echo "cap_code = $logic_code"
preset_held=1
if [ "$logic_tap" != "$chosen" ] || [ "$logic_code" != "$code" ]; then
    echo "the logic ran on tap $logic_tap, code $logic_code, not on its presets (tap $chosen, code $code)"
    preset_held=0
fi

locked=0
if [ -n "$declared" ]; then
    lock_falls=$(edges_or_none "$data" "v(locked)" fall "$declared")
    [ -z "$lock_falls" ] && [ "$locked_end" = 1 ] && [ "$preset_held" = 1 ] && locked=1
    release_before=$(awk -v d="$declared" '$1 < d { t = $1 } END { print t }' <<< "$releases")
    echo "lock_declared_ns = $(awk -v t="$declared" -v r="$release_before" 'BEGIN { printf "%.1f", (t - r) * 1e9 }')"
    [ -z "$lock_falls" ] || echo "lock lost at $(awk '{ printf "%.1f ns ", $1 * 1e9 }' <<< "$lock_falls")"
else
    release_before=$(tail -n 1 <<< "$releases")
    echo "the logic declared no lock"
fi
echo "releases at $(awk '{ printf "%.1f ns ", $1 * 1e9 }' <<< "$releases")"

# In SETUP the logic moves the mux from its reset tap to the preset tap, which
# drops or repeats a spine edge, and colvane-measure pairs edges by count from
# the start of its file. Latency is therefore read from a copy of the run that
# starts just before the first reference edge after the release that led to lock
# (or the last release). VERIFY left the spine edge at least t_gv ahead of that
# reference edge, so the first spine edge in the copy is its own.
anchor=$(first_edge_of "$data" "v(ref_in)" rise "$release_before")
[ -n "$anchor" ] || { echo "error: no reference edge after the release" >&2; exit 1; }
latency_copy_at loop "$data" "$anchor"

# ----------------------------------------------------------------------------
# First pulse after that release
# ----------------------------------------------------------------------------
down_start=$(first_edge_of "$data" "v(xdut.dn)" rise "$release_before")
[ -n "$down_start" ] || { echo "error: no DOWN pulse after release" >&2; exit 1; }
down_end=$(first_edge_of "$data" "v(xdut.dn)" fall "$down_start")
[ -n "$down_end" ] || { echo "error: the first DOWN pulse never ends" >&2; exit 1; }
up_start=$(first_edge_of "$data" "v(xdut.up)" rise "$release_before")
[ -n "$up_start" ] || up_start=$stop
echo "first_down_ps = $(awk -v a="$down_start" -v b="$down_end" 'BEGIN { printf "%.1f", (b - a) * 1e12 }')"
echo "first_pulse_down = $(awk -v d="$down_start" -v u="$up_start" 'BEGIN { print (d < u) ? 1 : 0 }')"

# ----------------------------------------------------------------------------
# Latency around the handover and in the final window
# ----------------------------------------------------------------------------
if [ -n "$declared" ]; then
    handover=$(first_edge_of "$data" "v(soft)" fall "$release_before")
    [ -n "$handover" ] || { echo "error: lock was declared but soft never fell" >&2; exit 1; }
    soft_mode=$(latency_of loop "$(awk -v t="$handover" -v w="$soft_window" 'BEGIN { printf "%.6e", t - w }')" "$handover")
    soft_error_ps=$(field "$soft_mode" static_phase_error_ps)
    echo "soft_error_ps = $soft_error_ps"
    echo "handover_to_lock_ns = $(awk -v h="$handover" -v d="$declared" 'BEGIN { printf "%.1f", (d - h) * 1e9 }')"

    # Largest error of any edge from the handover, and from the rise of
    # locked, up to the last edge before the phase step
    before_step=$(awk -v s="$step_at" -v p="$period" 'BEGIN { printf "%.6e", s - p / 2 }')
    if awk -v d="$declared" -v b="$before_step" 'BEGIN { exit !(d < b) }'; then
        after_handover=$(latency_of loop "$handover" "$before_step")
        echo "handover_excursion_ps = $(field "$after_handover" largest_error_ps)"
        after_lock=$(latency_of loop "$declared" "$before_step")
        echo "lock_error_max_ps = $(field "$after_lock" largest_error_ps |
            awk '{ printf "%.2f", ($1 < 0) ? -$1 : $1 }')"

        # Settled before the step: the last eight edges within 4 ps peak to peak
        settle_from=$(awk -v b="$before_step" -v p="$period" 'BEGIN { printf "%.6e", b - 7.5 * p }')
        settled=$(latency_of loop "$settle_from" "$before_step")
        spread=$(field "$settled" dj_pp_ps)
        echo "pre_step_spread_ps = $spread"
        step_settled=$(awk -v x="$spread" 'BEGIN { print (x <= 4) ? 1 : 0 }')
    else
        echo "lock was declared after the phase step: no handover_excursion_ps or lock_error_max_ps"
        step_settled=0
    fi
else
    step_settled=0
fi
echo "step_settled = $step_settled"

final=$(latency_of loop "$from" "$stop")
periods=$(field "$final" latency_periods)
error_ps=$(field "$final" static_phase_error_ps)
dj_pp_ps=$(field "$final" dj_pp_ps)
latency_ps=$(field "$final" latency_ps)
echo "latency_ps = $latency_ps"

# Each measure is read on its own line, so that a missing one stops the bench.
supply_current=$(value_of loop supply_current)
vctrl_lock=$(value_of loop vctrl_lock)
vtop_lock=$(value_of loop vtop_lock)
echo "lock_vctrl_mv = $(awk -v x="$vctrl_lock" 'BEGIN { printf "%.1f", x * 1e3 }')"
echo "vtop_mv = $(awk -v x="$vtop_lock" 'BEGIN { printf "%.1f", x * 1e3 }')"
echo "locked = $locked"
echo "latency_periods = $periods"
echo "static_phase_error_ps = $(awk -v e="$error_ps" 'BEGIN { printf "%.2f", (e < 0) ? -e : e }')"
echo "dj_pp_ps = $dj_pp_ps"
# Current is read at the board source, so power_mw includes the network's own
# loss, under 0.05 mW at ss.
echo "power_mw = $(awk -v i="$supply_current" -v v="$SIGNOFF_VDD" 'BEGIN { printf "%.3f", -i * v * 1e3 }')"

# ----------------------------------------------------------------------------
# Model on the same step
# ----------------------------------------------------------------------------
if ! wait "$characterise_pid"; then
    echo "error: benches/characterise.sh failed, see $work/characterise.log" >&2
    tail -n 20 "$work/characterise.log" >&2
    exit 1
fi
trap - EXIT
[ -s "$params" ] || { echo "error: benches/characterise.sh wrote no $params" >&2; exit 1; }

# The step moves every reference edge from step_at on (the comparison in
# reference_pwl allows for rounding), so the model is told that the step lies
# between the last edge before it and the first one after.
step_between=$(awk -v s="$step_at" -v p="$period" 'BEGIN { printf "%.6e", s - p / 4 }')
# A model that does not lock on this tap and code is a result, not a failed
# run: the bench then prints no settling_error_pct, and model_agreement fails.
if [ "$step_settled" != 1 ]; then
    echo "no settling_error_pct: the loop had not settled or not locked before the phase step"
elif "$model" agree "$params" "$work/loop_latency.txt" --ref "v(ref_in)" --out "v(spine_fb)" --threshold "$threshold" \
        --period "$period" --step-at "$step_between" --tap "$chosen" --code "$code" \
        > "$work/agree.txt" 2> "$work/agree.err"; then
    cat "$work/agree.txt"
    grep -q "^settling_error_pct = " "$work/agree.txt" ||
        { echo "error: colvane-model agree printed no settling_error_pct" >&2; exit 1; }
else
    echo "no settling_error_pct: $(cat "$work/agree.err")"
fi
