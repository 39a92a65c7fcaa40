#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# loop.sh   Closed transistor loop at 500 MHz with the logic in it
# ----------------------------------------------------------------------------
# Runs under signoff as bench loop: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR
# come from the command. Prints figures as "name = number".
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
trap 'pkill -P "$characterise_pid" 2> /dev/null; kill "$characterise_pid" 2> /dev/null || true' EXIT

# ----------------------------------------------------------------------------
# Timing of the run
# ----------------------------------------------------------------------------
period=2e-9           # 500 MHz
first_edge=2e-9       # reference starts after the bias has settled
edge=100e-12          # reference and logic output edges
try_stop=13.1e-9      # DETECT and VERIFY runs
try_read=13e-9
try_arm=5e-9
step=290e-9           # 100 ps phase step, 79.5 ns after the earliest lock of the logic (210.5 ns)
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
# Stimulus helpers
# ----------------------------------------------------------------------------
# Reference as PWL up to $1: 50% duty cycle, every edge after the step moved by step_size.
reference_pwl() {
    awk -v p="$period" -v t0="$first_edge" -v tr="$edge" -v stop="$1" \
        -v ts="$step" -v dt="$step_size" -v vdd="$SIGNOFF_VDD" 'BEGIN {
        printf "0 0"
        for (t = t0; t + p < stop; t += p) {
            shift = (t >= ts - p / 2) ? dt : 0
            r = t + shift
            printf " %.6e 0 %.6e %s %.6e %s %.6e 0", r - tr/2, r + tr/2, vdd, r + p/2 - tr/2, vdd, r + p/2 + tr/2
        }
        print ""
    }'
}

one_hot() {
    local tap=$1 i out=""
    for i in 3 4 5 6 7 8 9 10; do
        if [ "$i" = "$tap" ]; then out+="1 "; else out+="0 "; fi
    done
    echo "$out"
}

cap_code() {
    echo $(( $1 - 3 ))
}

# ----------------------------------------------------------------------------
# Deck writer: the macro with its spine, reference and loads
# ----------------------------------------------------------------------------
# The macro sits on the on-chip rails of the supply network in
# benches/supply_network.sp. The reference source and the logic's drivers
# stay on the board's ground (node 0), so the bounce of the macro's own
# ground adds to the latency measured from ref_in.
macro_deck() {
    local name=$1 end=$2 i
    echo "Colvane $name at $SIGNOFF_CORNER"
    echo ".include \"$header\""
    echo ".include \"$netlist\""
    echo ".include \"$root/circuits/colvane.sp\""
    echo ".include \"$root/benches/supply_network.sp\""
    echo "* supply from the board through package, grid and decap"
    echo "vsupply board_vdd 0 {vdd}"
    echo "xsupply board_vdd 0 vdd vss supply_network"
    echo "xdut ref_in spine_out spine_fb setupb startb soft arm"
    echo "+ sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 cap2 cap1 cap0"
    echo "+ clk_div8 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d_verify d_audit rail_hi rail_lo vdd vss colvane"
    # The spine is the cluster's wiring on the same die, so its load returns
    # through the die's ground at the macro and not through the package
    echo "* spine, 200 fF as a pi on the die's ground"
    echo "cspine_near spine_out vss 100f"
    echo "rspine spine_out spine_fb 100"
    echo "cspine_far spine_fb vss 100f"
    echo "* reference through the pin's source impedance"
    echo "vref ref_source 0 pwl($(reference_pwl "$end"))"
    echo "rref ref_source ref_in 100"
    echo "* logic inputs"
    for i in clk_div8 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d_verify d_audit rail_hi rail_lo; do
        echo "cload_$i $i 0 5f"
    done
}

# Logic outputs as fixed levels for DETECT and VERIFY: SETUP with arm raised.
preset_drivers() {
    local tap=$1 code bits i
    code=$(cap_code "$tap")
    read -r -a bits <<< "$(one_hot "$tap")"
    echo "* logic outputs, held in SETUP"
    echo "vsetupb setupb_source 0 0"
    echo "vstartb startb_source 0 0"
    echo "vsoft soft_source 0 {vdd}"
    echo "varm arm_source 0 pwl(0 0 $(awk -v t="$try_arm" -v tr="$edge" 'BEGIN { printf "%.6e", t - tr }') 0 $try_arm $SIGNOFF_VDD)"
    for i in 3 4 5 6 7 8 9 10; do
        echo "vsel$i sel${i}_source 0 {${bits[$((i - 3))]}*vdd}"
    done
    for i in 0 1 2; do
        echo "vcap$i cap${i}_source 0 {$(( (code >> i) & 1 ))*vdd}"
    done
    for i in setupb startb soft arm sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 cap2 cap1 cap0; do
        echo "r$i ${i}_source $i 100"
    done
}

# The logic itself through d_cosim. Both vectors are in the wrapper's bit order.
# ngspice lower-cases the model's strings, so the logic is named relative to the
# run folder, whose own name holds capitals.
logic_drivers() {
    local vvp=$1 i inputs="" sensed="" outputs="" driven=""
    for i in clk_div8 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d_verify d_audit rail_hi rail_lo; do
        inputs+=" $i"
        sensed+=" ${i}_logic"
    done
    for i in setupb startb soft arm sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 cap2 cap1 cap0; do
        outputs+=" ${i}_logic"
        driven+=" ${i}_source"
    done
    echo "* logic through d_cosim (Icarus)"
    echo "alogic_in [$inputs ] [$sensed ] logic_in"
    echo ".model logic_in adc_bridge(in_low=$threshold in_high=$threshold" \
         "rise_delay=$input_delay fall_delay=$input_delay)"
    echo "alogic [$sensed ] [$outputs locked_logic no_fit_logic"
    echo "+ state2_logic state1_logic state0_logic tap3_logic tap2_logic tap1_logic tap0_logic] logic"
    echo ".model logic d_cosim(simulation=\"ivlng\" sim_args=[\"$vvp\"] delay=$logic_delay)"
    echo "alogic_out [$outputs locked_logic ] [$driven locked ] logic_out"
    echo ".model logic_out dac_bridge(out_low=0 out_high=$SIGNOFF_VDD out_undef=$threshold" \
         "t_rise=$edge t_fall=$edge)"
    for i in setupb startb soft arm sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 cap2 cap1 cap0; do
        echo "r$i ${i}_source $i 100"
    done
}

control_block() {
    echo ".options method=trap"
    echo ".control"
    echo "set num_threads=1"
    echo "$1"
    echo ".endc"
    echo ".end"
}

# Runs in the run folder, so that d_cosim finds the logic by a relative name.
run_deck() {
    local name=$1 failure
    (cd "$work" && ngspice -b "$name.sp" > "$name.log" 2>&1) || {
        echo "error: ngspice failed on $name, see $work/$name.log" >&2
        exit 1
    }
    failure="^(Error|ERROR)|failed!|Timestep too small|not available|d_cosim failed|Cannot open|Unable to open"
    failure+="|Icarus shim failed|impossible delay|event is in the past|time reversal|cosim: error"
    if grep -Eq "$failure" "$work/$name.log"; then
        echo "error: $name: $(grep -Em1 "$failure" "$work/$name.log")" >&2
        exit 1
    fi
}

# A measure that a run printed as "name = value".
value_of() {
    local name=$1 measure_name=$2
    awk -v want="$measure_name" '$1 == want && $2 == "=" { found = 1; print $3; exit } END { if (!found) exit 1 }' \
        "$work/$name.log" || { echo "error: $name printed no $measure_name" >&2; exit 1; }
}

# Logic level of a node at one time, from the deck's measures: prints 0 or 1.
level_of() {
    local value
    value=$(value_of "$1" "${2}_level") || return 1
    awk -v x="$value" -v vdd="$SIGNOFF_VDD" 'BEGIN { print (x > vdd / 2) ? 1 : 0 }'
}

# ----------------------------------------------------------------------------
# DETECT at vtop
# ----------------------------------------------------------------------------
probe=""
for i in 1 2 3 4 5 6 7 8 9 10; do
    probe+="meas tran d${i}_level find v(d$i) at=$try_read"$'\n'
done
{
    macro_deck detect "$try_stop"
    preset_drivers 10
    control_block "save v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10)
tran 5p $try_stop 0 $max_step
${probe}"
} > "$work/detect.sp"
run_deck detect

captured=""
detected=0
for i in 1 2 3 4 5 6 7 8 9 10; do
    bit=$(level_of detect "d$i")
    captured+=$bit
    if [ "$bit" = 1 ] && [ "$detected" = $((i - 1)) ]; then detected=$i; fi
done
echo "detect: d1..d10 = $captured, last tap in sequence = $detected"

# ----------------------------------------------------------------------------
# VERIFY, searched as the logic searches
# ----------------------------------------------------------------------------
# First try max(3, k - offset), up while accepted, down while rejected, ending on
# the largest accepted tap.
verify() {
    local tap=$1
    {
        macro_deck "verify_$tap" "$try_stop"
        preset_drivers "$tap"
        control_block "save v(d_verify)
tran 5p $try_stop 0 $max_step
meas tran d_verify_level find v(d_verify) at=$try_read"
    } > "$work/verify_$tap.sp"
    run_deck "verify_$tap"
    level_of "verify_$tap" d_verify
}

chosen=0
if [ "$detected" -ge 3 ]; then
    declare -A outcome=()
    try=$(( detected - verify_offset ))
    [ "$try" -ge 3 ] || try=3
    while :; do
        outcome[$try]=$(verify "$try")
        echo "verify: tap $try, d_verify = ${outcome[$try]}"
        if [ "${outcome[$try]}" = 1 ]; then
            chosen=$try
            [ "$try" -lt 10 ] && [ "${outcome[$((try + 1))]:-}" != 0 ] || break
            try=$((try + 1))
        else
            [ "${outcome[$((try - 1))]:-}" != 1 ] && [ "$try" -gt 3 ] || break
            try=$((try - 1))
        fi
    done
fi

if [ "$chosen" = 0 ]; then
    echo "no tap fits at $SIGNOFF_CORNER: no_fit, the loop is not started"
    echo "locked = 0"
    exit 0
fi
code=$(cap_code "$chosen")
echo "verify: chose tap $chosen, code $code"

# ----------------------------------------------------------------------------
# Logic for the loop run, with the VERIFY result as its presets
# ----------------------------------------------------------------------------
vvp=colvane_loop_cosim.vvp
iverilog -g2012 -s colvane_loop_cosim \
    -P colvane_loop_cosim.PRESET_TAP="$chosen" -P colvane_loop_cosim.PRESET_CODE="$code" \
    -o "$work/$vvp" "$root/benches/cosim/colvane_loop_cosim.sv" \
    $(sed "s|^|$root/|" "$root/rtl/files.f") > "$work/logic_build.log" 2>&1 || {
    echo "error: iverilog failed on the logic, see $work/logic_build.log" >&2
    exit 1
}

# ----------------------------------------------------------------------------
# Closed loop: the logic's SETUP, RELEASE and LOCKED, phase step, settle
# ----------------------------------------------------------------------------
# The logic's reset and its first SETUP cycles run on the wrapper's own clock
# (benches/cosim/colvane_loop_cosim.sv); the macro holds SETUP until the first
# clk_div8 edge after 10 ns, on which the logic enters RELEASE.
from=$(awk -v s="$stop" -v w="$window" 'BEGIN { printf "%.6e", s - w }')
waves="v(ref_in) v(spine_fb) v(xdut.up) v(xdut.dn) v(xdut.vctrl) v(soft) v(locked) v(startb)"
{
    macro_deck loop "$stop"
    logic_drivers "$vvp"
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
grep "^cosim: " "$work/loop.log"

data=$work/loop.txt

# ----------------------------------------------------------------------------
# Edges of the logic's outputs
# ----------------------------------------------------------------------------
# Prints the crossing times in seconds, one a line, or nothing when there is none.
edges_of() {
    local vector=$1 direction=$2 start=$3 output
    if output=$("$measure" crossings "$data" --vec "$vector" --threshold "$threshold" \
            --edge "$direction" --from "$start" --to "$stop" 2>&1); then
        awk '$1 ~ /^edge_[0-9]+_ps$/ { printf "%.6e\n", $3 / 1e12 }' <<< "$output"
    elif grep -q "no $direction crossings of" <<< "$output"; then
        return 0
    else
        echo "error: $output" >&2
        return 1
    fi
}

# First crossing at or after $3, or nothing.
first_edge_of() {
    local list
    list=$(edges_of "$@")
    head -n 1 <<< "$list"
}

releases=$(edges_of "v(startb)" rise 0)
release=$(head -n 1 <<< "$releases")
[ -n "$release" ] || { echo "error: the logic never released the loop" >&2; exit 1; }
declared=$(first_edge_of "v(locked)" rise "$release")
locked_end=$(level_of loop locked_end)

# Tap and code of the logic's own outputs at lock, or at its last release
if [ -n "$declared" ]; then
    held=$(grep -Em1 "^cosim: [0-9.]+ ns: state LOCKED " "$work/loop.log") || held=""
else
    held=$(grep -E "^cosim: [0-9.]+ ns: state RELEASE " "$work/loop.log" | tail -n 1) || held=""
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
    lock_falls=$(edges_of "v(locked)" fall "$declared")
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
anchor=$(first_edge_of "v(ref_in)" rise "$release_before")
[ -n "$anchor" ] || { echo "error: no reference edge after the release" >&2; exit 1; }
awk -v from="$(awk -v t="$anchor" -v l="$lead" 'BEGIN { printf "%.12e", t - l }')" \
    'NR == 1 || $1 >= from' "$data" > "$work/latency.txt"

# ----------------------------------------------------------------------------
# First pulse after that release
# ----------------------------------------------------------------------------
down_start=$(first_edge_of "v(xdut.dn)" rise "$release_before")
[ -n "$down_start" ] || { echo "error: no DOWN pulse after release" >&2; exit 1; }
down_end=$(first_edge_of "v(xdut.dn)" fall "$down_start")
[ -n "$down_end" ] || { echo "error: the first DOWN pulse never ends" >&2; exit 1; }
up_start=$(first_edge_of "v(xdut.up)" rise "$release_before")
[ -n "$up_start" ] || up_start=$stop
echo "first_down_ps = $(awk -v a="$down_start" -v b="$down_end" 'BEGIN { printf "%.1f", (b - a) * 1e12 }')"
echo "first_pulse_down = $(awk -v d="$down_start" -v u="$up_start" 'BEGIN { print (d < u) ? 1 : 0 }')"

# ----------------------------------------------------------------------------
# Latency around the handover and in the final window
# ----------------------------------------------------------------------------
latency() {
    "$measure" latency "$work/latency.txt" --ref "v(ref_in)" --out "v(spine_fb)" --threshold "$threshold" \
        --period "$period" --from "$1" --to "$2"
}
field() {
    awk -v want="$2" '$1 == want && $2 == "=" { found = 1; print $3 } END { if (!found) exit 1 }' <<< "$1" ||
        { echo "error: colvane-measure printed no $2" >&2; return 1; }
}

if [ -n "$declared" ]; then
    handover=$(first_edge_of "v(soft)" fall "$release_before")
    [ -n "$handover" ] || { echo "error: lock was declared but soft never fell" >&2; exit 1; }
    soft_mode=$(latency "$(awk -v t="$handover" -v w="$soft_window" 'BEGIN { printf "%.6e", t - w }')" "$handover")
    soft_error_ps=$(field "$soft_mode" static_phase_error_ps)
    echo "soft_error_ps = $soft_error_ps"
    echo "handover_to_lock_ns = $(awk -v h="$handover" -v d="$declared" 'BEGIN { printf "%.1f", (d - h) * 1e9 }')"

    # Largest error of any edge from the handover, and from the rise of
    # locked, up to the last edge before the phase step
    before_step=$(awk -v s="$step" -v p="$period" 'BEGIN { printf "%.6e", s - p / 2 }')
    if awk -v d="$declared" -v b="$before_step" 'BEGIN { exit !(d < b) }'; then
        after_handover=$(latency "$handover" "$before_step")
        echo "handover_excursion_ps = $(field "$after_handover" largest_error_ps)"
        after_lock=$(latency "$declared" "$before_step")
        echo "lock_error_max_ps = $(field "$after_lock" largest_error_ps |
            awk '{ printf "%.2f", ($1 < 0) ? -$1 : $1 }')"

        # Settled before the step: the last eight edges within 4 ps peak to peak
        settle_from=$(awk -v b="$before_step" -v p="$period" 'BEGIN { printf "%.6e", b - 7.5 * p }')
        settled=$(latency "$settle_from" "$before_step")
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

final=$(latency "$from" "$stop")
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

# The step moves every reference edge from $step on (the comparison in
# reference_pwl allows for rounding), so the model is told that the step lies
# between the last edge before it and the first one after.
step_between=$(awk -v s="$step" -v p="$period" 'BEGIN { printf "%.6e", s - p / 4 }')
# A model that does not lock on this tap and code is a result, not a failed
# run: the bench then prints no settling_error_pct, and model_agreement fails.
if [ "$step_settled" != 1 ]; then
    echo "no settling_error_pct: the loop had not settled or not locked before the phase step"
elif "$model" agree "$params" "$work/latency.txt" --ref "v(ref_in)" --out "v(spine_fb)" --threshold "$threshold" \
        --period "$period" --step-at "$step_between" --tap "$chosen" --code "$code" \
        > "$work/agree.txt" 2> "$work/agree.err"; then
    cat "$work/agree.txt"
    grep -q "^settling_error_pct = " "$work/agree.txt" ||
        { echo "error: colvane-model agree printed no settling_error_pct" >&2; exit 1; }
else
    echo "no settling_error_pct: $(cat "$work/agree.err")"
fi
