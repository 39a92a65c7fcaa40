#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# ripple.sh   Locked loop with 20 MHz supply ripple
# ----------------------------------------------------------------------------
# Runs under signoff as benches ripple (no arguments, ripple on the board
# supply) and ripple_paths (arguments name the paths, ripple on one path's
# supply a run). Prints figures as "name = number".
set -euo pipefail
shopt -s inherit_errexit

# Below the 500 MHz loops' priority: a whole run starts every bench at once,
# and the loop benches are its longest chain. The bench's time limit allows
# for the wait.
renice -n 10 -p $$ > /dev/null 2>&1 || true

root=$(pwd)
header=${SIGNOFF_HEADER:?run through signoff, which sets SIGNOFF_HEADER}
netlist=${SIGNOFF_NETLIST:?run through signoff, which sets SIGNOFF_NETLIST}
work=${SIGNOFF_DIR:?run through signoff, which sets SIGNOFF_DIR}
measure=$root/build/bin/colvane-measure
[ -x "$measure" ] || { echo "error: $measure is missing; run make first" >&2; exit 1; }
command -v iverilog >/dev/null || { echo "error: iverilog is not installed" >&2; exit 1; }
source "$root/benches/loop/deck.sh"

variants=("$@")
[ ${#variants[@]} -gt 0 ] || variants=(supply)
for variant in "${variants[@]}"; do
    case "$variant" in
        supply|replica_bias|vtop_divider|receivers|out_buffer) ;;
        *) echo "error: unknown variant $variant" >&2; exit 1 ;;
    esac
done

# ----------------------------------------------------------------------------
# Timing of the run
# ----------------------------------------------------------------------------
period=2e-9           # 500 MHz
first_edge=2e-9
edge=100e-12
lead=25e-12           # latency file starts this long before the first reference edge after release
settle_from=28e-9     # spread before the window, to show that it has settled
window_from=44e-9     # two ripple periods, 50 reference edges
stop=146e-9
max_step=10p
logic_delay=400p
input_delay=1p
threshold=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')

# ----------------------------------------------------------------------------
# Ripple
# ----------------------------------------------------------------------------
# 20 mV is taken as the amplitude (40 mV peak to peak), the harder reading.
# The ripple starts at 20 ns, after the release, so that it cannot eat the
# spine's lead over the reference at the locked start.
ripple_amplitude=0.020
ripple_frequency=20e6
ripple_period=50e-9
ripple_start=20e-9

# ----------------------------------------------------------------------------
# Start: tap and code from DETECT and VERIFY, vctrl from the preset table
# ----------------------------------------------------------------------------
# vctrl starts above its lock value so that the spine leads the reference by
# about 100 ps at release and the first pulse is a DOWN pulse well inside the
# PFD's range. ss and ff take bench dj_sources' 50 mV over the schematic
# line's lock. At tt the drawn line locks near 1.33 V and 1.370 V left the
# spine only about 10 ps ahead with the replica rippled from the start, so tt
# starts at 1.400 V, 136 ps ahead on a clean supply. VERIFY is armed late, as
# in bench acquisition, so that the mux's registers have settled on the tap.
try_stop=17.1e-9
try_read=17e-9
try_arm=9e-9
try_start
[ "$start_tap" != 0 ] || { echo "error: no tap fits at $SIGNOFF_CORNER" >&2; exit 1; }
tap=$start_tap
code=$start_code
case "$SIGNOFF_CORNER:$tap" in
    ss_125C_1v71:4)  vctrl_start=1.313 ;;
    tt_027C_1v80:7)  vctrl_start=1.400 ;;
    ff_n40C_1v89:10) vctrl_start=1.312 ;;
    *) echo "error: no vctrl preset for tap $tap at $SIGNOFF_CORNER" >&2; exit 1 ;;
esac
echo "start_tap = $tap"
echo "start_code = $code"
echo "start_vctrl_mv = $(awk -v v="$vctrl_start" 'BEGIN { printf "%.0f", v * 1e3 }')"

vvp=colvane_loop_cosim.vvp
build_logic "$tap" "$code"

# ----------------------------------------------------------------------------
# Path copies: one block's supply through its own ripple source
# ----------------------------------------------------------------------------
# A path's supply node sits on the macro's vdd through a series 20 MHz source,
# so the block still draws its current through the network while only it sees
# the ripple. The network passes 20 MHz to the macro's rails nearly unchanged
# (1.33 ohm at 20 MHz), and the supply run prints the rails' own ripple.
ripple_source="sin(0 $ripple_amplitude $ripple_frequency $ripple_start)"

# ----------------------------------------------------------------------------
# Deck writer
# ----------------------------------------------------------------------------
deck() {
    local variant=$1 macro=$root/circuits/colvane.sp source="{vdd}"
    case "$variant" in
        supply) source="sin({vdd} $ripple_amplitude $ripple_frequency $ripple_start)" ;;
        *)      macro=$work/colvane_$variant.sp ;;
    esac
    deck_head "Colvane ripple $variant at $SIGNOFF_CORNER" "$macro" network "$source"
    held_pins "$tap" "$code"
    logic_bridges
    logic_outputs
    preset_vctrl "$vctrl_start"
    control_block "save v(ref_in) v(spine_fb) v(xdut.vctrl) v(vdd) v(vss) v(startb_source)
tran 5p $stop 0 $max_step
let rail = v(vdd) - v(vss)
let vctrl_local = v(xdut.vctrl) - v(vss)
meas tran vctrl_avg avg vctrl_local from=$window_from to=$stop
set numdgt=12
set wr_singlescale
set wr_vecnames
wrdata $work/$variant.txt v(ref_in) v(spine_fb) rail vctrl_local v(startb_source)"
}

# Amplitude at the ripple frequency of column $2 in file $1, over the window
# (a whole number of ripple periods), in mV
ripple_mv() {
    awk -v name="$2" -v from="$window_from" -v to="$(awk -v t="$window_from" -v r="$ripple_period" \
            'BEGIN { printf "%.12e", t + 2 * r }')" -v f="$ripple_frequency" '
        FNR == 1 { for (c = 1; c <= NF; c++) if ($c == name) col = c; next }
        $1 >= from && $1 <= to {
            if (n++) { dt = $1 - pt; w = 6.283185307179586 * f
                re += dt * (pv * cos(w * pt) + $col * cos(w * $1)) / 2
                im += dt * (pv * sin(w * pt) + $col * sin(w * $1)) / 2 }
            pt = $1; pv = $col }
        END { if (col == "" || n < 2) exit 1; printf "%.2f", 2 * sqrt(re * re + im * im) / (to - from) * 1e3 }' "$1" ||
        { echo "error: no $2 in $1" >&2; exit 1; }
}

# CPU time of this shell's finished children into cpu_seconds. times must run
# in this shell, because a command substitution's children are its own.
children_cpu() {
    times > "$work/times.txt"
    cpu_seconds=$(awk 'NR == 2 { split($1, u, /[ms]/); split($2, s, /[ms]/)
        printf "%.1f", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' "$work/times.txt")
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
for variant in "${variants[@]}"; do
    case "$variant" in
        replica_bias) moved=$(line_copy "$variant" "nbias|rep|reptail|amp[a-z]*" "$ripple_source")
                      echo "${variant}_elements_moved = $moved" ;;
        vtop_divider) moved=$(line_copy "$variant" "vref|buf[a-z]*" "$ripple_source")
                      echo "${variant}_elements_moved = $moved" ;;
        receivers)    macro_copy "$variant" "^x(ref|fb|aux)_buf .* vdd vss in_buffer\$" 3 receiver_vdd vss \
                          "vreceiver_vdd receiver_vdd vdd $ripple_source" ;;
        out_buffer)   macro_copy "$variant" "^xout .* vdd vss out_buffer\$" 1 out_vdd vss "vout_vdd out_vdd vdd $ripple_source" ;;
    esac
    saved_netlist=$netlist
    [ -f "$work/netlist_$variant.spice" ] && netlist=$work/netlist_$variant.spice
    deck "$variant" > "$work/$variant.sp"
    netlist=$saved_netlist

    children_cpu
    cpu_before=$cpu_seconds
    run_deck "$variant"
    children_cpu
    cpu_after=$cpu_seconds
    data=$work/$variant.txt
    check_release "$variant"
    latency_copy "$variant" "$data"

    settling=$(latency_of "$variant" "$settle_from" "$window_from")
    final=$(latency_of "$variant" "$window_from" "$stop")
    middle=$(awk -v t="$window_from" -v r="$ripple_period" 'BEGIN { printf "%.6e", t + r }')
    first=$(latency_of "$variant" "$window_from" "$middle")
    second=$(latency_of "$variant" "$middle" "$stop")

    name=$variant
    [ "$variant" = supply ] && name=""
    echo "${name:+${name}_}dj_pp_ps = $(field "$final" dj_pp_ps)"
    echo "${name:+${name}_}static_phase_error_ps = $(field "$final" static_phase_error_ps)"
    echo "${name:+${name}_}latency_periods = $(field "$final" latency_periods)"
    echo "${name:+${name}_}edges = $(field "$final" edges)"
    echo "${name:+${name}_}settle_spread_ps = $(field "$settling" dj_pp_ps)"
    echo "${name:+${name}_}first_period_dj_pp_ps = $(field "$first" dj_pp_ps)"
    echo "${name:+${name}_}second_period_dj_pp_ps = $(field "$second" dj_pp_ps)"
    echo "${name:+${name}_}period_drift_ps = $(awk -v a="$(field "$first" static_phase_error_ps)" \
        -v b="$(field "$second" static_phase_error_ps)" 'BEGIN { printf "%.2f", b - a }')"
    echo "${name:+${name}_}rail_ripple_mv = $(ripple_mv "$data" rail)"
    echo "${name:+${name}_}vctrl_ripple_mv = $(ripple_mv "$data" vctrl_local)"
    echo "${name:+${name}_}vctrl_mv = $(awk -v a="$(value_of "$variant" vctrl_avg)" 'BEGIN { printf "%.1f", a * 1e3 }')"
    echo "${name:+${name}_}cpu_min = $(awk -v a="$cpu_before" -v b="$cpu_after" 'BEGIN { printf "%.1f", (b - a) / 60 }')"
done
