#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# spine_glitch.sh   Spine pulses through tap changes at 16 phases
# ----------------------------------------------------------------------------
# Runs under signoff as bench spine_glitch. Prints figures as "name = number".
set -euo pipefail
shopt -s inherit_errexit

root=$(pwd)
header=${SIGNOFF_HEADER:?run through signoff, which sets SIGNOFF_HEADER}
netlist=${SIGNOFF_NETLIST:?run through signoff, which sets SIGNOFF_NETLIST}
work=${SIGNOFF_DIR:?run through signoff, which sets SIGNOFF_DIR}
measure=$root/build/bin/colvane-measure
[ -x "$measure" ] || { echo "error: $measure is missing; run make first" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Line control: the lock vctrl of the corner's tap at 500 MHz
# ----------------------------------------------------------------------------
case "$SIGNOFF_CORNER" in
    ss_125C_1v71) tap=4;  vctrl=1.263 ;;
    tt_027C_1v80) tap=7;  vctrl=1.320 ;;
    ff_n40C_1v89) tap=10; vctrl=1.262 ;;
    *) echo "error: no lock vctrl for corner $SIGNOFF_CORNER" >&2; exit 1 ;;
esac

# ----------------------------------------------------------------------------
# Timing of the run
# ----------------------------------------------------------------------------
period=2e-9           # 500 MHz
first_edge=1e-9
edge=100e-12
first_change=8e-9     # after the enables settle from the operating point
spacing=3             # periods between tap changes
changes=32            # every phase offset twice
stop=$(awk -v t="$first_change" -v n="$changes" -v s="$spacing" -v p="$period" \
    'BEGIN { printf "%.6e", t + n * (s + 1 / 16) * p }')
max_step=20p
threshold=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')

# Tap after each change, starting from tap 3: far, near and neighbouring
# steps in both directions (3-10, 3-4, 4-7, 4-9, 9-10, 9-3)
sequence=(10 3 4 7 4 9 10 9 3)

# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------
reference_pwl() {
    awk -v p="$period" -v t0="$first_edge" -v tr="$edge" -v stop="$stop" -v vdd="$SIGNOFF_VDD" 'BEGIN {
        printf "0 0"
        for (t = t0; t + p < stop; t += p)
            printf " %.6e 0 %.6e %s %.6e %s %.6e 0", t - tr/2, t + tr/2, vdd, t + p/2 - tr/2, vdd, t + p/2 + tr/2
        print ""
    }'
}

# Each change comes T/16 later in the reference cycle than the one before,
# so the 32 changes cover each of the 16 phase offsets twice with different
# taps, and every change has 3 1/16 periods to finish.
change_time() {
    awk -v t="$first_change" -v i="$1" -v s="$spacing" -v p="$period" \
        'BEGIN { printf "%.6e", t + i * (s + 1 / 16) * p }'
}

# PWL of select bit $1 over the whole sequence
select_pwl() {
    local bit=$1 i next level previous time
    previous=0; [ "$bit" = 3 ] && previous=$SIGNOFF_VDD
    printf "0 %s" "$previous"
    for ((i = 0; i < changes; i++)); do
        next=${sequence[$((i % ${#sequence[@]}))]}
        level=0; [ "$bit" = "$next" ] && level=$SIGNOFF_VDD
        if [ "$level" != "$previous" ]; then
            time=$(change_time "$i")
            awk -v t="$time" -v tr="$edge" -v a="$previous" -v b="$level" \
                'BEGIN { printf " %.6e %s %.6e %s", t - tr/2, a, t + tr/2, b }'
        fi
        previous=$level
    done
    echo
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
deck() {
    local i
    echo "Colvane spine_glitch at $SIGNOFF_CORNER"
    echo ".include \"$header\""
    echo ".include \"$netlist\""
    echo "vsupply vdd 0 {vdd}"
    echo "vground vss 0 0"

    # reference, receiver and line
    echo "vref ref_source 0 pwl($(reference_pwl))"
    echo "rref ref_source ref_in 100"
    echo "xref_buf ref_in ref vdd vss in_buffer"
    echo "cw_ref ref vss 15f"
    echo "vvctrl vctrl_source 0 $vctrl"
    echo "rvctrl vctrl_source vctrl 1k"
    echo "cw_vctrl vctrl vss 30f"
    echo "xline ref tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10"
    echo "+ vctrl vbp vtop vdd vss delay_line"
    echo "cw_vbp vbp vss 30f"
    echo "cw_vtop vtop vss 30f"

    # converters, each latch output on an edge detector clock estimate
    for i in 1 2 3 4 5 6 7 8 9 10; do
        echo "xconv$i tp$i tn$i mux$i lat$i vbp vdd vss tap_convert"
        echo "cw_mux$i mux$i vss 15f"
        echo "cw_lat$i lat$i vss 13f"
    done

    # selects from the logic through 100 ohm
    for i in 3 4 5 6 7 8 9 10; do
        echo "vsel$i sel${i}_source 0 pwl($(select_pwl "$i"))"
        echo "rsel$i sel${i}_source sel$i 100"
        echo "cw_sel$i sel$i vss 30f"
    done

    # mux, spine driver, spine and feedback receiver
    echo "xmux mux3 mux4 mux5 mux6 mux7 mux8 mux9 mux10 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10"
    echo "+ mux_out vdd vss tap_mux"
    echo "cw_mux_out mux_out vss 10f"
    echo "xout mux_out spine_out vdd vss out_buffer"
    echo "cspine_near spine_out 0 100f"
    echo "rspine spine_out spine_fb 100"
    echo "cspine_far spine_fb 0 100f"
    echo "xfb_buf spine_fb fb vdd vss in_buffer"
    echo "xfb_dummy fb fb_dummy_p fb_dummy_n vdd vss line_input"
    echo "cw_fb fb vss 15f"

    echo ".options method=trap"
    echo ".control"
    echo "set num_threads=1"
    echo "save v(ref_in) v(spine_out) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7) v(sel8) v(sel9) v(sel10) v(mux$tap)"
    echo "tran 2p $stop 0 $max_step"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "set numdgt=12"
    echo "wrdata $work/spine.txt v(ref_in) v(spine_out) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7) v(sel8) v(sel9) v(sel10) v(mux$tap)"
    echo ".endc"
    echo ".end"
}

# ----------------------------------------------------------------------------
# Run and figures
# ----------------------------------------------------------------------------
deck > "$work/spine_glitch.sp"
(cd "$work" && ngspice -b spine_glitch.sp > spine_glitch.log 2>&1) || {
    echo "error: ngspice failed, see $work/spine_glitch.log" >&2
    exit 1
}
[ -s "$work/spine.txt" ] || { echo "error: ngspice wrote no $work/spine.txt" >&2; exit 1; }

# Delay from the reference pin to the lock tap's converter output, which
# puts the whole path near one period
"$measure" latency "$work/spine.txt" --ref "v(ref_in)" --out "v(mux$tap)" \
    --threshold "$threshold" --period "$period" --to "$first_change" > "$work/tap_delay.txt"
awk '$1 == "latency_ps" { print "tap_delay_ps = " $3; found = 1 } END { exit !found }' \
    "$work/tap_delay.txt" || { echo "error: no tap delay in $work/tap_delay.txt" >&2; exit 1; }

"$measure" pulses "$work/spine.txt" --vec "v(spine_out)" --threshold "$threshold" \
    --period "$period" --from "$first_change" --to "$stop" \
    --select "v(sel3),v(sel4),v(sel5),v(sel6),v(sel7),v(sel8),v(sel9),v(sel10)" \
    > "$work/pulses.txt"
cat "$work/pulses.txt"

# Every change must have reached the mux
awk -v n="$changes" '$1 == "sel_changes" { found = 1; if ($3 != n) exit 1 } END { exit !found }' \
    "$work/pulses.txt" || { echo "error: the run did not see $changes tap changes" >&2; exit 1; }
