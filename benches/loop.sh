#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# loop.sh   Closed transistor loop at 500 MHz from SETUP presets
# ----------------------------------------------------------------------------
# Runs under signoff as bench loop: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR
# come from the command. Prints figures as "name = number".
set -euo pipefail

root=$(pwd)
header=${SIGNOFF_HEADER:?run through signoff, which sets SIGNOFF_HEADER}
netlist=${SIGNOFF_NETLIST:?run through signoff, which sets SIGNOFF_NETLIST}
work=${SIGNOFF_DIR:?run through signoff, which sets SIGNOFF_DIR}
measure=$root/build/bin/colvane-measure
[ -x "$measure" ] || { echo "error: $measure is missing; run make first" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Timing of the run
# ----------------------------------------------------------------------------
period=2e-9           # 500 MHz
first_edge=2e-9       # reference starts after the bias has settled
edge=100e-12          # reference and mode-signal edges
release=12e-9         # SETUP presets end, startb and setupb rise
soft_off=172e-9       # lock declared, pump at full current
step=202e-9           # 100 ps phase step on the reference
step_size=100e-12
stop=282e-9
window=40e-9          # final window for the locked figures
held_pp_ps=20         # most peak-to-peak latency in that window that counts as held
max_step=10p

# ----------------------------------------------------------------------------
# Stimulus helpers
# ----------------------------------------------------------------------------
# Reference as PWL: 50% duty cycle, every edge after the step moved by step_size.
reference_pwl() {
    awk -v p="$period" -v t0="$first_edge" -v tr="$edge" -v stop="$stop" \
        -v ts="$step" -v dt="$step_size" -v vdd="$SIGNOFF_VDD" 'BEGIN {
        printf "0 0"
        for (t = t0; t + p < stop; t += p) {
            shift = (t >= ts) ? dt : 0
            r = t + shift
            printf " %.6e 0 %.6e %s %.6e %s %.6e 0", r - tr/2, r + tr/2, vdd, r + p/2 - tr/2, vdd, r + p/2 + tr/2
        }
        print ""
    }'
}

# A mode signal as PWL from "time level" pairs (level 0 or 1).
mode_pwl() {
    awk -v tr="$edge" -v vdd="$SIGNOFF_VDD" 'BEGIN {
        n = split(ARGV[1], word, " "); ARGV[1] = ""
        level = word[2] * vdd
        printf "0 %s", level
        for (i = 3; i < n; i += 2) {
            printf " %.6e %s %.6e %s", word[i], level, word[i] + tr, word[i + 1] * vdd
            level = word[i + 1] * vdd
        }
        print ""
    }' "$*"
}

# Arm pulses of the audit as PWL in volts: one clk_div8 cycle high, one low.
audit_pulses() {
    awk -v from="$1" -v to="$2" -v p="$period" -v tr="$edge" -v vdd="$SIGNOFF_VDD" 'BEGIN {
        printf "0 0"
        for (t = from; t + 16 * p < to; t += 16 * p)
            printf " %.6e 0 %.6e %s %.6e %s %.6e 0", t, t + tr, vdd, t + 8 * p, vdd, t + 8 * p + tr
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
# Deck writer: the macro with its spine, drivers and loads
# ----------------------------------------------------------------------------
write_deck() {
    local name=$1 tap=$2 setupb=$3 startb=$4 soft=$5 arm=$6 analysis=$7
    local code bits i deck=$work/$name.sp
    code=$(cap_code "$tap")
    read -r -a bits <<< "$(one_hot "$tap")"
    {
        echo "Colvane $name at $SIGNOFF_CORNER"
        echo ".include \"$header\""
        echo ".include \"$netlist\""
        echo ".include \"$root/circuits/delay_line.sp\""
        echo ".include \"$root/circuits/colvane.sp\""
        echo "vmacro vdd 0 {vdd}"
        echo "vbench vb 0 {vdd}"
        echo "xdut ref_in spine_out spine_fb setupb startb soft arm"
        echo "+ sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 cap2 cap1 cap0"
        echo "+ clk_div8 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d_verify d_audit rail_hi rail_lo vdd 0 colvane"
        echo "* spine, 200 fF as a pi"
        echo "cspine_near spine_out 0 100f"
        echo "rspine spine_out spine_fb 100"
        echo "cspine_far spine_fb 0 100f"
        echo "* reference through the pin's source impedance"
        echo "vref ref_source 0 pwl($(reference_pwl))"
        echo "rref ref_source ref_in 100"
        echo "* logic outputs"
        echo "vsetupb setupb_source 0 pwl($(mode_pwl $setupb))"
        echo "rsetupb setupb_source setupb 100"
        echo "vstartb startb_source 0 pwl($(mode_pwl $startb))"
        echo "rstartb startb_source startb 100"
        echo "vsoft soft_source 0 pwl($(mode_pwl $soft))"
        echo "rsoft soft_source soft 100"
        echo "varm arm_source 0 pwl($arm)"
        echo "rarm arm_source arm 100"
        for i in 3 4 5 6 7 8 9 10; do
            echo "vsel$i sel${i}_source 0 {${bits[$((i - 3))]}*vdd}"
            echo "rsel$i sel${i}_source sel$i 100"
        done
        for i in 0 1 2; do
            echo "vcap$i cap${i}_source 0 {$(( (code >> i) & 1 ))*vdd}"
            echo "rcap$i cap${i}_source cap$i 100"
        done
        echo "* synchroniser inputs of the logic"
        for i in clk_div8 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d_verify d_audit rail_hi rail_lo; do
            echo "cload_$i $i 0 5f"
        done
        echo ".options method=trap"
        echo ".control"
        echo "set num_threads=1"
        echo "$analysis"
        echo ".endc"
        echo ".end"
    } > "$deck"
}

run_deck() {
    local name=$1
    ngspice -b "$work/$name.sp" > "$work/$name.log" 2>&1 || {
        echo "error: ngspice failed on $name, see $work/$name.log" >&2
        exit 1
    }
    if grep -Eq "^(Error|ERROR)|failed!|Timestep too small|not available" "$work/$name.log"; then
        echo "error: $name: $(grep -Em1 "^(Error|ERROR)|failed!|Timestep too small|not available" "$work/$name.log")" >&2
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
detect_arm="0 0 4.9e-9 0 5e-9 $SIGNOFF_VDD"
probe=""
for i in 1 2 3 4 5 6 7 8 9 10; do
    probe+="meas tran d${i}_level find v(d$i) at=13e-9"$'\n'
done
write_deck detect 10 "0 0" "0 0" "0 1" "$detect_arm" "save v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10)
tran 5p 13.1e-9 0 $max_step
${probe}"
run_deck detect

captured=""
tap=0
for i in 1 2 3 4 5 6 7 8 9 10; do
    bit=$(level_of detect "d$i")
    captured+=$bit
    if [ "$bit" = 1 ] && [ "$tap" = $((i - 1)) ]; then tap=$i; fi
done
echo "detect: d1..d10 = $captured, last tap in sequence = $tap"

# ----------------------------------------------------------------------------
# VERIFY, stepping down from the detected tap
# ----------------------------------------------------------------------------
chosen=0
while [ "$tap" -ge 3 ]; do
    write_deck "verify_$tap" "$tap" "0 0" "0 0" "0 1" "$detect_arm" "save v(d_verify)
tran 5p 13.1e-9 0 $max_step
meas tran d_verify_level find v(d_verify) at=13e-9"
    run_deck "verify_$tap"
    verified=$(level_of "verify_$tap" d_verify)
    echo "verify: tap $tap, d_verify = $verified"
    if [ "$verified" = 1 ]; then chosen=$tap; break; fi
    tap=$((tap - 1))
done

if [ "$chosen" = 0 ]; then
    echo "no tap fits at $SIGNOFF_CORNER: no_fit, the loop is not started"
    echo "locked = 0"
    exit 0
fi
echo "tap = $chosen"
echo "cap_code = $(cap_code "$chosen")"

# ----------------------------------------------------------------------------
# Closed loop: release, settle, phase step, settle
# ----------------------------------------------------------------------------
audit_start=$(awk -v r="$release" 'BEGIN { printf "%.6e", r + 16e-9 }')
from=$(awk -v s="$stop" -v w="$window" 'BEGIN { printf "%.6e", s - w }')
before=$(awk -v s="$step" -v w="$window" 'BEGIN { printf "%.6e", s - w / 2 }')

# Each audit is read just before its arm pulse ends, as the logic's synchronisers would.
audit_times=$(awk -v from="$audit_start" -v to="$stop" -v p="$period" 'BEGIN {
    for (t = from; t + 16 * p < to; t += 16 * p) printf "%.6e ", t + 8 * p - 0.5e-9 }')
probe=""
n=0
for at in $audit_times; do
    n=$((n + 1))
    probe+="meas tran audit${n}_k_level find v(d$chosen) at=$at"$'\n'
    probe+="meas tran audit${n}_a_level find v(d_audit) at=$at"$'\n'
done

write_deck loop "$chosen" "0 0 $release 1" "0 0 $release 1" "0 1 $soft_off 0" \
    "$(audit_pulses "$audit_start" "$stop")" \
    "save v(ref_in) v(spine_fb) v(xdut.up) v(xdut.dn) i(vmacro) v(xdut.vctrl) v(xdut.vtop) v(d$chosen) v(d_audit)
tran 5p $stop 0 $max_step
meas tran supply_current avg i(vmacro) from=$from to=$stop
meas tran vctrl_lock avg v(xdut.vctrl) from=$from to=$stop
meas tran vtop_lock avg v(xdut.vtop) from=$from to=$stop
${probe}set numdgt=12
set wr_singlescale
set wr_vecnames
wrdata $work/loop.txt v(ref_in) v(spine_fb) v(xdut.up) v(xdut.dn) v(xdut.vctrl)"
run_deck loop

data=$work/loop.txt
threshold=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')

# ----------------------------------------------------------------------------
# Audits as the logic reads them
# ----------------------------------------------------------------------------
# Lock is declared after four good audits in a row (d_k = 1, d_audit = 0), and
# held while every later audit stays good.
declared=""
held=1
good_run=0
i=0
for at in $audit_times; do
    i=$((i + 1))
    k_bit=$(level_of loop "audit${i}_k")
    a_bit=$(level_of loop "audit${i}_a")
    echo "audit at $(awk -v t="$at" 'BEGIN { printf "%.1f", t * 1e9 }') ns: d$chosen = $k_bit, d_audit = $a_bit"
    if [ "$k_bit" = 1 ] && [ "$a_bit" = 0 ]; then
        good_run=$((good_run + 1))
        if [ -z "$declared" ] && [ "$good_run" -ge 4 ]; then declared=$at; fi
    else
        good_run=0
        if [ -n "$declared" ]; then held=0; fi
    fi
done

# ----------------------------------------------------------------------------
# First pulse after release
# ----------------------------------------------------------------------------
first_edge_after() {
    "$measure" crossings "$data" --vec "$1" --threshold "$threshold" --edge "$2" --from "$3" --to "$stop" |
        awk '$1 == "edge_1_ps" { print $3 / 1e12; found = 1 } END { if (!found) exit 1 }'
}
down_start=$(first_edge_after "v(xdut.dn)" rise "$release") || { echo "error: no DOWN pulse after release" >&2; exit 1; }
down_end=$(first_edge_after "v(xdut.dn)" fall "$down_start") || { echo "error: the first DOWN pulse never ends" >&2; exit 1; }
up_start=$(first_edge_after "v(xdut.up)" rise "$release") || up_start=$stop
first_down_ps=$(awk -v a="$down_start" -v b="$down_end" 'BEGIN { printf "%.1f", (b - a) * 1e12 }')
first_is_down=$(awk -v d="$down_start" -v u="$up_start" 'BEGIN { print (d < u) ? 1 : 0 }')
echo "first_down_ps = $first_down_ps"
echo "first_pulse_down = $first_is_down"

# ----------------------------------------------------------------------------
# Latency before the step and in the final window
# ----------------------------------------------------------------------------
latency() {
    "$measure" latency "$data" --ref "v(ref_in)" --out "v(spine_fb)" --threshold "$threshold" \
        --period "$period" --from "$1" --to "$2"
}
settled=$(latency "$before" "$step")
final=$(latency "$from" "$stop")
field() { awk -v want="$2" '$1 == want { print $3 }' <<< "$1"; }

periods=$(field "$final" latency_periods)
periods_before=$(field "$settled" latency_periods)
error_ps=$(field "$final" static_phase_error_ps)
error_before_ps=$(field "$settled" static_phase_error_ps)
dj_pp_ps=$(field "$final" dj_pp_ps)
echo "latency_ps = $(field "$final" latency_ps)"
echo "static_phase_error_before_step_ps = $error_before_ps"

# Each measure is read on its own line, so that a missing one stops the bench.
supply_current=$(value_of loop supply_current)
vctrl_lock=$(value_of loop vctrl_lock)
vtop_lock=$(value_of loop vtop_lock)
power_mw=$(awk -v i="$supply_current" -v v="$SIGNOFF_VDD" 'BEGIN { printf "%.3f", -i * v * 1e3 }')
lock_vctrl_mv=$(awk -v x="$vctrl_lock" 'BEGIN { printf "%.1f", x * 1e3 }')
vtop_mv=$(awk -v x="$vtop_lock" 'BEGIN { printf "%.1f", x * 1e3 }')

locked=0
if [ -n "$declared" ] && [ "$held" = 1 ] && [ "$periods" = 1 ] && [ "$periods_before" = 1 ] &&
   awk -v d="$declared" -v s="$soft_off" -v pp="$dj_pp_ps" -v most="$held_pp_ps" 'BEGIN { exit !(d <= s && pp <= most) }'; then
    locked=1
fi
if [ -n "$declared" ]; then
    echo "lock_declared_ns = $(awk -v t="$declared" -v r="$release" 'BEGIN { printf "%.1f", (t - r) * 1e9 }')"
fi

echo "lock_vctrl_mv = $lock_vctrl_mv"
echo "vtop_mv = $vtop_mv"
echo "locked = $locked"
echo "latency_periods = $periods"
echo "static_phase_error_ps = $(awk -v e="$error_ps" 'BEGIN { printf "%.2f", (e < 0) ? -e : e }')"
echo "dj_pp_ps = $dj_pp_ps"
echo "power_mw = $power_mw"
