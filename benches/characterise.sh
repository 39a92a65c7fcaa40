#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# characterise.sh   Block parameters of the loop model at one corner
# ----------------------------------------------------------------------------
set -euo pipefail
# Substituted text holds the control language's $& references.
shopt -u patsub_replacement 2> /dev/null || true

out_file=${1:?usage: benches/characterise.sh OUT_FILE}
root=$(pwd)
header=${SIGNOFF_HEADER:?run through signoff, which sets SIGNOFF_HEADER}
netlist=${SIGNOFF_NETLIST:?run through signoff, which sets SIGNOFF_NETLIST}
corner=${SIGNOFF_CORNER:?run through signoff, which sets SIGNOFF_CORNER}
vdd=${SIGNOFF_VDD:?run through signoff, which sets SIGNOFF_VDD}
work=${SIGNOFF_DIR:?run through signoff, which sets SIGNOFF_DIR}/characterise
templates=$root/benches/characterise
mkdir -p "$work"
rm -f "$work"/*.time

fail() {
    echo "error: $*" >&2
    exit 1
}

# ----------------------------------------------------------------------------
# Deck writer
# ----------------------------------------------------------------------------
# A template names its macro nets in an @WIRES ...@ line, which becomes the
# macro's own wire estimates for those nets, read from circuits/colvane.sp.
wires_for() {
    awk -v want="$*" 'BEGIN { n = split(want, list, " "); for (i = 1; i <= n; i++) need[list[i]] = 1 }
        tolower($1) ~ /^cw_/ && ($2 in need) && $3 == "vss" { print $1, $2, 0, $4; found[$2] = 1 }
        END { for (net in need) if (!(net in found)) { print "no wire estimate for " net > "/dev/stderr"; exit 1 } }' \
        "$root/circuits/colvane.sp"
}

# render TEMPLATE DECK [KEY=VALUE ...]
render() {
    local template=$templates/$1 deck=$work/$2 pair line
    shift 2
    [ -f "$template" ] || fail "template $template is missing"
    local -a keys=() values=()
    for pair in "$@"; do
        keys+=("${pair%%=*}")
        values+=("${pair#*=}")
    done
    : > "$deck"
    while IFS= read -r line || [ -n "$line" ]; do
        line=${line//@HEADER@/$header}
        line=${line//@NETLIST@/$netlist}
        line=${line//@CIRCUITS@/$root/circuits}
        local i
        for i in "${!keys[@]}"; do
            line=${line//@${keys[$i]}@/${values[$i]}}
        done
        if [[ $line =~ ^@WIRES\ (.*)@$ ]]; then
            wires_for "${BASH_REMATCH[1]}" >> "$deck" || fail "wire estimates for $2"
            continue
        fi
        printf '%s\n' "$line" >> "$deck"
    done < "$template"
    if grep -n '@[A-Z_]*@' "$deck" >&2; then
        fail "$2 has placeholders left"
    fi
}

# A deck presets every measure and checks it itself, since a search
# expects some measures to fail (an edge lost at a slow setting); any
# other ngspice error stops the run.
run_deck() {
    local name=$1 log=$work/$1.log problem status=0 TIMEFORMAT='%R %U %S'
    # run in the work folder, where the BSIM4 parameter checks write their file
    pushd "$work" > /dev/null
    { time ngspice -b "$name.sp" > "$log" 2>&1 || status=$?; } 2> "$name.time"
    popd > /dev/null
    awk -v deck="$name" '{ printf "timing: deck %s, %.1f s wall, %.1f s cpu\n", deck, $1, $2 + $3 }' "$work/$name.time"
    [ "$status" = 0 ] || {
        grep -E "^error" "$log" >&2 || true
        fail "ngspice failed on $name, see $log"
    }
    problem=$(grep -E "^(Error|ERROR)|^error|Timestep too small|not available|singular matrix|no such vector" "$log" |
        grep -Ev "^Error: measure +[A-Za-z0-9_]+ +(when|find|pp|avg)[A-Z(]*" | head -1) || true
    [ -z "$problem" ] || fail "$name: $problem (see $log)"
    grep -q "^$name deck done" "$log" || fail "$name did not finish, see $log"
}

# A figure that a deck printed as "name = value"; a missing one stops the run.
value_of() {
    local name=$1 figure=$2
    awk -v want="$figure" '$1 == want && $2 == "=" && NF == 3 && $3 ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ {
            found = 1; print $3; exit }
        END { if (!found) exit 1 }' "$work/$name.log" ||
        fail "$name printed no number for $figure"
}

number() {
    awk -v x="$1" -v f="${2:-%.1f}" 'BEGIN { printf f "\n", x }'
}

# ----------------------------------------------------------------------------
# vtop, rail thresholds, capacitance on vctrl
# ----------------------------------------------------------------------------
render bias.sp bias.sp RAIL_RATE_MV_US=10
run_deck bias

vtop_mv=$(value_of bias vtop_mv)
rail_lo_trip_mv=$(value_of bias rail_lo_trip_mv)
rail_lo_release_mv=$(value_of bias rail_lo_release_mv)
rail_lo_delay_ps=$(value_of bias rail_lo_delay_ps)
rail_hi_trip_mv=$(value_of bias rail_hi_trip_mv)
rail_hi_release_mv=$(value_of bias rail_hi_release_mv)

# ----------------------------------------------------------------------------
# Pump currents
# ----------------------------------------------------------------------------
# Below the rail_lo trip the currents fall towards a floor of a few
# microamps, which points at 300, 200 and 100 mV below the trip follow. The
# grid stops there because rail_lo holds the PFD in reset below the trip,
# and at 200 mV the pump's idle follower is cut off, so the net DN current
# it reads there (-1.2 uA at ss) says nothing about the loop.
pump_step_mv=100
pump_grid=$(awk -v trip="$rail_lo_trip_mv" -v vdd="$vdd" -v step="$pump_step_mv" 'BEGIN {
    n = 0; v[n++] = trip - 300; v[n++] = trip - 200; v[n++] = trip - 100
    last = 1000 * vdd - 50
    for (m = 0; trip + step * m < last - 10; m++) v[n++] = trip + step * m
    v[n++] = last
    printf "let npump = %d\nlet pump_grid = vector(npump) * 0\n", n
    for (i = 0; i < n; i++) printf "let pump_grid[%d] = %.6f\n", i, v[i] / 1000
}')
render pump.sp pump.sp "GRID=$pump_grid" PUMP_STEP_MV=$pump_step_mv


# ----------------------------------------------------------------------------
# Tuning tables and swing limits
# ----------------------------------------------------------------------------
# The base grid runs from vtop down to 50 mV below the rail_lo trip in
# 50 mV steps laid from the trip, so the trip and t_max (50 mV above the
# trip) are table points. The deck extends the 250 MHz table on the same
# steps below it until it passes the 250 MHz swing limit, and takes the
# 500 MHz table on the base points above the 500 MHz limit.
table_grid=$(awk -v top="$vtop_mv" -v trip="$rail_lo_trip_mv" 'BEGIN {
    n = 0; v[n++] = top
    for (m = int((top - 25 - trip) / 50); m >= -1; m--) v[n++] = trip + 50 * m
    base = n
    for (m = -2; m >= -8; m--) v[n++] = trip + 50 * m
    printf "let n_base = %d\nlet n_grid = %d\nlet grid = vector(n_grid) * 0\n", base, n
    for (i = 0; i < n; i++) printf "let grid[%d] = %.6f\n", i, v[i] / 1000
}')
render line.sp line.sp "GRID=$table_grid" SLOW_STEPS=4

# ----------------------------------------------------------------------------
# Window and spine guard flip points, PFD reset pulse
# ----------------------------------------------------------------------------
# These decks need only the bias deck's figures, so they run beside the pump
# and line decks (below). t_tap is the flip point of tap 4's latch clock plus
# the converter's delay from the tap to that clock on the path deck.
flip_tap=4
v_mid_mv=$(awk -v trip="$rail_lo_trip_mv" -v top="$vtop_mv" 'BEGIN { printf "%.3f", (trip + 50 + top) / 2 }')
vtop_v=$(awk -v x="$vtop_mv" 'BEGIN { printf "%.6f", x / 1000 }')
v_mid_v=$(awk -v x="$v_mid_mv" 'BEGIN { printf "%.6f", x / 1000 }')
select_lines=$(for i in 3 4 5 6 7 8 9 10; do
    level=0; [ "$i" = 3 ] && level="{vdd}"
    echo "Vsel$i sel${i}_source 0 $level"
    echo "Rsel$i sel${i}_source sel$i 100"
done)
early_taps=$(seq -s " " 1 $((flip_tap - 1)))
phase_sources=$(for ((i = 1; i <= 10; i++)); do
    [ "$i" = "$flip_tap" ] && continue
    echo "Vph$i ph${i}_source 0 pwl(0 0 1 0)"
    echo "Rph$i ph${i}_source lat$i 1k"
done)
phase_alters=$(for i in $early_taps; do
    echo "  let ph_on = phase[$i]"
    echo "  let ph_up = ph_on + 80e-12"
    echo "  alter @vph$i[pwl] = [ 0 0 \$&ph_on 0 \$&ph_up \$&vsup ]"
done)
render edge.sp edge.sp "SELECT=$select_lines" "PHASES=$phase_sources" "ALTER_PHASES=$phase_alters" \
    "EARLY_TAPS=$early_taps" FLIP_TAP=$flip_tap VTOP=$vtop_v RUNS=7

# the PFD deck's spine delay comes from the edge deck
edge_and_pfd() {
    local drive
    run_deck edge
    drive=$(value_of edge spine_drive_ps)
    render pfd.sp pfd.sp SPINE_DELAY=$(awk -v d="$drive" 'BEGIN { printf "%.4fp", 450 - d }') V_MID=$v_mid_v
    run_deck pfd
}

# ----------------------------------------------------------------------------
# Decks side by side
# ----------------------------------------------------------------------------
# Each runs in a subshell of its own, whose time reads only its own deck, and
# all end before a failure of one stops the run. The line_lag and path decks
# follow the line deck and run beside each other (below).
run_beside() {
    local name pids=() failed=""
    for name in "$@"; do
        case $name in
            edge) ( edge_and_pfd ) > "$work/edge.timing" & ;;
            *) ( run_deck "$name" ) > "$work/$name.timing" & ;;
        esac
        pids+=("$!:$name")
    done
    for name in "${pids[@]}"; do
        wait "${name%%:*}" || failed+=" ${name#*:}"
    done
    for name in "$@"; do
        cat "$work/$name.timing"
    done
    [ -z "$failed" ] || fail "decks failed:$failed"
}
run_beside pump line edge
pump_points=$(value_of pump pump_points)
pump_pulse_gain=$(value_of pump pump_pulse_gain)
pump_up_extra=$(value_of pump pump_up_extra_ps)
pump_dn_extra=$(value_of pump pump_dn_extra_ps)
pump_memory=$(value_of pump pump_memory_pct)
pump_memory_tau=$(value_of pump pump_memory_tau_ps)

cell_points=$(value_of line cell_points)
cell_points_500=$(value_of line cell_points_500)
declare -a cell_vctrl cell_delay cell_freq cell_delay_500
for ((i = 0; i < cell_points; i++)); do
    cell_vctrl[i]=$(value_of line "cell_vctrl_mv_$i")
    cell_delay[i]=$(value_of line "cell_delay_ps_$i")
    cell_freq[i]=$(value_of line "cell_freq_mhz_$i")
done
for ((i = 0; i < cell_points_500; i++)); do
    cell_delay_500[i]=$(value_of line "cell_delay_500_ps_$i")
done
slow_points=$(for ((i = 0; i < cell_points; i++)); do
    awk -v f="${cell_freq[i]}" 'BEGIN { exit !(f < 249) }' && printf " %d" "$i"
done) || true
t_slow_500=$(value_of line t_slow_500_ps)
t_slow_375=$(value_of line t_slow_375_ps)
t_slow_250=$(value_of line t_slow_250_ps)
v_slow_500=$(value_of line v_slow_500_mv)
v_slow_375=$(value_of line v_slow_375_mv)
v_slow_250=$(value_of line v_slow_250_mv)

# the table's delay at each swing limit's vctrl, for the file's notes
table_note() {
    local v=$1
    if awk -v v="$v" -v lo="${cell_vctrl[cell_points - 1]}" 'BEGIN { exit !(v >= lo) }'; then
        echo "$(number "$(table_at "$v")") ps at $(number "$v") mV"
    else
        echo "no entry at $(number "$v") mV, below the table"
    fi
}

# cell delay at a vctrl in mV, linear between table points
table_at() {
    local i
    for ((i = 0; i < cell_points - 1; i++)); do
        awk -v v="$1" -v v0="${cell_vctrl[i]}" -v v1="${cell_vctrl[i + 1]}" \
            -v d0="${cell_delay[i]}" -v d1="${cell_delay[i + 1]}" \
            'BEGIN { if (v <= v0 + 1e-6 && v >= v1 - 1e-6) { printf "%.3f\n", d0 + (d1 - d0) * (v - v0) / (v1 - v0); exit 0 } exit 1 }' &&
            return 0
    done
    fail "vctrl $1 mV lies outside the table"
}

# ----------------------------------------------------------------------------
# Lag of the line behind vctrl
# ----------------------------------------------------------------------------
# The deck runs at 500 MHz, so vctrl is set midway between vtop and the
# 500 MHz swing limit, within the span where the loop locks at that frequency.
lag_vctrl_mv=$(awk -v top="$vtop_mv" -v low="$v_slow_500" 'BEGIN { printf "%.1f", (top + low) / 2 }')
render line_lag.sp line_lag.sp VCTRL_MV=$lag_vctrl_mv

# ----------------------------------------------------------------------------
# Fixed path and the latch clock of a tap
# ----------------------------------------------------------------------------
cell_mid=$(table_at "$v_mid_mv")
t_min=${cell_delay[0]}
render path.sp path.sp "SELECT=$select_lines" FLIP_TAP=$flip_tap VTOP=$vtop_v V_MID=$v_mid_v \
    CELL_VTOP=$t_min CELL_MID=$cell_mid
run_beside line_lag path
line_lag=$(value_of line_lag line_lag_ps)
line_instant=$(value_of line_lag line_instant_fraction)
line_gap_gain=$(value_of line_lag line_gap_gain)
t_in=$(value_of path t_in_vtop_ps)
t_input=$(value_of path t_input_vtop_ps)
t_post=$(value_of path t_post_vtop_ps)
t_lat=$(value_of path t_lat_vtop_ps)
t_in_mid=$(value_of path t_in_mid_ps)
t_post_mid=$(value_of path t_post_mid_ps)
t_min_500=$(value_of path cell_vtop_500_ps)
latency_tap3=$(value_of path latency_tap3_vtop_ps)
cell_1=$(value_of path cell_1_vtop_ps)
cell_2=$(value_of path cell_2_vtop_ps)

# flip points and the PFD's reset pulse, from the decks beside the line's
t_lat_flip=$(value_of edge t_lat_flip_ps)
t_tap=$(awk -v a="$t_lat_flip" -v b="$t_lat" 'BEGIN { print a + b }')
t_gv=$(value_of edge t_gv_ps)
t_ga=$(value_of edge t_ga_ps)
t_reset=$(value_of pfd t_reset_ps)

# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------
# 300 mV below the rail_lo trip the pump's currents are a few tens of
# nanoamps, and the difference of two window averages that gives I_dn can
# come out just below zero there (-0.20 uA at ss on the extracted line, where
# the junctions leak at 125 C). Readings down to -0.5 uA, 1 % of the current
# at vtop, are taken as zero, and anything further below stops the run.
pump_current() {
    local reading
    reading=$(value_of pump "$1") || return 1
    awk -v x="$reading" -v name="$1" 'BEGIN {
        if (x < -0.5) { print "pump current " name " = " x " uA is below zero" > "/dev/stderr"; exit 1 }
        print (x < 0) ? 0 : x }'
}

declare -a pump_vctrl i_up i_dn i_up_soft i_dn_soft
for ((j = 0; j < pump_points; j++)); do
    pump_vctrl[j]=$(value_of pump "pump_vctrl_mv_$j")
    i_up[j]=$(pump_current "i_up_ua_$j") || fail "pump deck gave a negative current"
    i_dn[j]=$(pump_current "i_dn_ua_$j") || fail "pump deck gave a negative current"
    i_up_soft[j]=$(pump_current "i_up_soft_ua_$j") || fail "pump deck gave a negative current"
    i_dn_soft[j]=$(pump_current "i_dn_soft_ua_$j") || fail "pump deck gave a negative current"
done
declare -a c_code
for ((c = 0; c < 8; c++)); do
    c_code[c]=$(value_of bias "c_code_ff_$c")
done
c_spread_0=$(value_of bias c_code_spread_ff_0)
c_spread_7=$(value_of bias c_code_spread_ff_7)
t_max=$(table_at "$(awk -v x="$rail_lo_trip_mv" 'BEGIN { print x + 50 }')")
t_f=$(awk -v a="$t_in" -v b="$t_post" 'BEGIN { print a + b }')

{
    echo "# Colvane loop model parameters at $corner (VDD $vdd V, ${SIGNOFF_TEMP:-} C, process ${SIGNOFF_PROCESS:-})"
    echo "# Generated by benches/characterise.sh from transistor-level block runs; do not edit."
    echo "# Cell delays are taken on the second rising edge, at 250 MHz (cell_delay_ps) and at 500 MHz"
    echo "# (cell_delay_500_ps) on the first cell_points_500 points, which lie above the 500 MHz swing limit."
    echo "# t_in_ps runs from ref_in to tap 1 less one regular cell, so tap k comes t_in_ps + k cells after"
    echo "# ref_in; ref_in to the line's input takes $(number "$t_input") ps, and the first cell, driven by line_input,"
    echo "# $(number "$cell_1") ps. t_in_ps and t_post_ps are taken at vtop and 500 MHz; at vctrl $(number "$v_mid_mv") mV they are"
    echo "# $(number "$t_in_mid") and $(number "$t_post_mid") ps. At vtop and 500 MHz a regular cell takes $(number "$t_min_500") ps on the path deck,"
    echo "# against $(number "${cell_delay_500[0]}") ps in the 500 MHz table and $(number "$t_min") ps in the 250 MHz table. Tap 3's latency"
    echo "# there is $(number "$latency_tap3") ps, against $(awk -v a="$t_in" -v b="${cell_delay_500[0]}" -v c="$t_post" 'BEGIN { printf "%.1f", a + 3 * b + c }') ps from t_in_ps + 3 cell_delay_500_ps_0 + t_post_ps;"
    echo "# the second cell takes $(number "$cell_2") ps there."
    echo "# t_slow is the cell delay at that frequency at the swing limit, where the search's margin"
    echo "# crosses zero; the 250 MHz table gives $(table_note "$v_slow_250") (250 MHz),"
    echo "# $(table_note "$v_slow_375") (375 MHz), $(table_note "$v_slow_500") (500 MHz)."
    echo "# Capacitances are taken at $(number "$v_mid_mv") mV; between 50 mV above the rail_lo trip and vtop"
    echo "# codes 0 and 7 move by $(number "$c_spread_0") and $(number "$c_spread_7") fF."
    if [ -n "$slow_points" ]; then
        echo "# The line carries no edges, or no full-swing edges, at 250 MHz at table index$slow_points,"
        echo "# taken at 125 MHz instead."
    fi
    echo "# Pump currents are taken from 300 mV below the rail_lo trip, in coarse steps up to it."
    echo "# line_lag_ps, line_instant_fraction and line_gap_gain come from the line_lag deck at vctrl $lag_vctrl_mv mV"
    echo "# and 500 MHz, the pump's extra charge and memory from the pump deck."
    echo "vdd_v = $vdd"
    echo "freq_lo_mhz = 250"
    echo "freq_hi_mhz = 500"
    echo "vtop_mv = $(number "$vtop_mv")"
    echo "rail_lo_trip_mv = $(number "$rail_lo_trip_mv")"
    echo "rail_lo_release_mv = $(number "$rail_lo_release_mv")"
    echo "rail_lo_delay_ps = $(number "$rail_lo_delay_ps")"
    echo "rail_hi_trip_mv = $(number "$rail_hi_trip_mv")"
    echo "rail_hi_release_mv = $(number "$rail_hi_release_mv")"
    echo "cell_points = $cell_points"
    for ((i = 0; i < cell_points; i++)); do
        echo "cell_vctrl_mv_$i = $(number "${cell_vctrl[i]}")"
        echo "cell_delay_ps_$i = $(number "${cell_delay[i]}")"
    done
    echo "cell_points_500 = $cell_points_500"
    for ((i = 0; i < cell_points_500; i++)); do
        echo "cell_delay_500_ps_$i = $(number "${cell_delay_500[i]}")"
    done
    echo "t_slow_250_ps = $(number "$t_slow_250")"
    echo "t_slow_375_ps = $(number "$t_slow_375")"
    echo "t_slow_500_ps = $(number "$t_slow_500")"
    echo "t_in_ps = $(number "$t_in")"
    echo "t_post_ps = $(number "$t_post")"
    echo "t_tap_ps = $(number "$t_tap")"
    echo "t_gv_ps = $(number "$t_gv")"
    echo "t_ga_ps = $(number "$t_ga")"
    echo "pump_points = $pump_points"
    for ((j = 0; j < pump_points; j++)); do
        echo "pump_vctrl_mv_$j = $(number "${pump_vctrl[j]}")"
        echo "i_up_ua_$j = $(number "${i_up[j]}" %.2f)"
        echo "i_dn_ua_$j = $(number "${i_dn[j]}" %.2f)"
        echo "i_up_soft_ua_$j = $(number "${i_up_soft[j]}" %.2f)"
        echo "i_dn_soft_ua_$j = $(number "${i_dn_soft[j]}" %.2f)"
    done
    echo "t_reset_ps = $(number "$t_reset")"
    for ((c = 0; c < 8; c++)); do
        echo "c_code_ff_$c = $(number "${c_code[c]}")"
    done
    echo "line_lag_ps = $(number "$line_lag")"
    echo "line_instant_fraction = $(number "$line_instant" %.3f)"
    echo "line_gap_gain = $(number "$line_gap_gain" %.4f)"
    echo "line_gap_vctrl_mv = $lag_vctrl_mv"
    echo "pump_pulse_gain = $(number "$pump_pulse_gain" %.3f)"
    echo "pump_up_extra_ps = $(number "$pump_up_extra")"
    echo "pump_dn_extra_ps = $(number "$pump_dn_extra")"
    echo "pump_memory_pct = $(number "$pump_memory" %.2f)"
    echo "pump_memory_tau_ps = $(number "$pump_memory_tau")"
} > "$out_file.tmp"
mv "$out_file.tmp" "$out_file"

grep -v '^#' "$out_file"
echo "t_f_ps = $(number "$t_f")"
echo "t_min_ps = $(number "$t_min")"
echo "t_max_ps = $(number "$t_max")"
awk -v wall="$SECONDS" '{ cpu += $2 + $3 } END { printf "timing: all decks, %.1f s wall, %.1f s cpu\n", wall, cpu }' "$work"/*.time
