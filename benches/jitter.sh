#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# jitter.sh   Random jitter from charge-kick sensitivities and .noise
# ----------------------------------------------------------------------------
set -euo pipefail
shopt -s inherit_errexit
shopt -u patsub_replacement 2> /dev/null || true

root=$(pwd)
header=${SIGNOFF_HEADER:?run through signoff, which sets SIGNOFF_HEADER}
netlist=${SIGNOFF_NETLIST:?run through signoff, which sets SIGNOFF_NETLIST}
corner=${SIGNOFF_CORNER:?run through signoff, which sets SIGNOFF_CORNER}
vdd=${SIGNOFF_VDD:?run through signoff, which sets SIGNOFF_VDD}
work=${SIGNOFF_DIR:?run through signoff, which sets SIGNOFF_DIR}
templates=$root/benches/jitter
measure=$root/build/bin/colvane-measure
[ -x "$measure" ] || { echo "error: $measure is missing; run make first" >&2; exit 1; }
source "$root/benches/loop/deck.sh"
[ "$corner" = tt_027C_1v80 ] || { echo "error: the jitter bench runs at tt_027C_1v80 only" >&2; exit 1; }

fail() {
    echo "error: $*" >&2
    exit 1
}

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
period=2e-9               # 500 MHz, tap 7, code 4
threshold=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
stop=7.5e-9               # lock runs; the kick runs end later
reference="pulse(0 {vdd} 0.45n 100p 100p 0.9n 2n)"
lock_guesses="1.30 1.34"
kick_charge=2e-15         # about a tenth of a cell output's swing
kick_width=10e-12         # triangle base, narrow against a 50 ps edge
samples=20                # kick phases a node
vbp_kicks=8
vbp_span=3                # cycles that a vbp kick is followed for
warm_cycles=3
max_step=10p
band_from=1e4
band_to=2.5e8
cap_code=4

# ----------------------------------------------------------------------------
# Deck writer and runner
# ----------------------------------------------------------------------------
# A template line @WIRES net ...@ becomes the macro's own wire estimates for
# those nets, read from circuits/colvane.sp.
wires_for() {
    awk -v want="$*" 'BEGIN { n = split(want, list, " "); for (i = 1; i <= n; i++) need[list[i]] = 1 }
        tolower($1) ~ /^cw_/ && ($2 in need) && $3 == "vss" { print $1, $2, 0, $4; found[$2] = 1 }
        END { for (net in need) if (!(net in found)) { print "no wire estimate for " net > "/dev/stderr"; exit 1 } }' \
        "$root/circuits/colvane.sp"
}

# render DECK KEY=VALUE ...; values may span lines. TEMPLATE=FILE picks
# another template than the path's.
render() {
    local deck=$work/$1.sp text pair line template=$templates/path.sp
    shift
    for pair in "$@"; do
        [ "${pair%%=*}" = TEMPLATE ] && template=${pair#*=}
    done
    text=$(< "$template")
    text=${text//@HEADER@/$header}
    text=${text//@NETLIST@/$netlist}
    text=${text//@CIRCUITS@/$root/circuits}
    for pair in "$@"; do
        text=${text//@${pair%%=*}@/${pair#*=}}
    done
    : > "$deck"
    while IFS= read -r line; do
        if [[ $line =~ ^@WIRES\ (.*)@$ ]]; then
            wires_for "${BASH_REMATCH[1]}" >> "$deck" || fail "wire estimates for $deck"
        else
            printf '%s\n' "$line" >> "$deck"
        fi
    done <<< "$text"
    if grep -n '@[A-Z_]*@' "$deck" >&2; then
        fail "$deck has placeholders left"
    fi
}

cpu_file=$work/cpu_seconds.txt
: > "$cpu_file"

run_path() {
    local name=$1 log=$work/$1.log status=0 problem TIMEFORMAT='%U %S'
    pushd "$work" > /dev/null
    { time ngspice -b "$name.sp" > "$log" 2>&1 || status=$?; } 2> "$name.time"
    popd > /dev/null
    awk '{ print $1 + $2 }' "$work/$name.time" >> "$cpu_file"
    [ "$status" = 0 ] || fail "ngspice failed on $name, see $log"
    problem=$(grep -E "^(Error|ERROR)|^error|Timestep too small|not available|singular matrix|no such vector|aborted|failed" "$log" |
        head -1) || true
    [ -z "$problem" ] || fail "$name: $problem (see $log)"
    grep -q "^$name deck done" "$log" || fail "$name did not finish, see $log"
}

# Two decks side by side, one ngspice thread each
run_pair() {
    local first=$1 second=${2:-} pid status=0
    if [ -z "$second" ]; then
        run_path "$first"
        return
    fi
    (run_path "$first") & pid=$!
    (run_path "$second") || status=1
    wait "$pid" || status=1
    [ "$status" = 0 ] || fail "a run of $first or $second failed"
}

path_value() {
    local name=$1 figure=$2
    awk -v want="$figure" '$1 == want && $2 == "=" && NF == 3 && $3 ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ {
            found = 1; print $3; exit }
        END { if (!found) exit 1 }' "$work/$name.log" ||
        fail "$name printed no number for $figure"
}

calc() {
    awk "BEGIN { printf \"%.9g\n\", $* }"
}

held_control() {
    echo "Vctrl vctrl 0 $1"
}

# ----------------------------------------------------------------------------
# Nodes kicked, by source
# ----------------------------------------------------------------------------
# One row a node: source, node, the edge of the node that the spine's rising
# edge follows, the kick window before and after that crossing (ps), and the
# number of equal nodes on the path that it stands for. Cell 4's true output
# stands for both outputs of the seven cells that tap 7 passes, and the
# converter's mirror node a is seen through its output b.
nodes="receiver     xref.mid   fall 200 100 1
receiver     ref        rise 200 100 1
line_input   xline.tp0  rise 250 150 1
line_input   xline.tn0  fall 250 200 1
cells        tp4        rise 850 300 14
tap_convert  xconv7.b   fall 300 150 1
tap_convert  xconv7.c   rise 250 150 1
tap_convert  xconv7.d   fall 250 200 1
tap_convert  mux7       rise 250 300 1
tap_mux      mux_out    rise 300 300 1
out_buffer   xout.mid   fall 350 150 1
out_buffer   spine_out  rise 350 100 1"
node_names=$(awk '{ print $2 }' <<< "$nodes")

# ----------------------------------------------------------------------------
# Lock vctrl: the path from the pin to spine_fb spans one period
# ----------------------------------------------------------------------------
# The third rising pin edge and the spine edge that it launches are
# compared, with vctrl held. A secant step from two guesses is checked by a
# third run, whose record of every kicked node gives the kick windows.
lock_run() {
    local name=$1 vctrl=$2 vectors
    vectors="v(ref_in) v(spine_fb) v(vbp)"
    for node in $node_names; do vectors+=" v($node)"; done
    render "$name" "REFERENCE=$reference" "CONTROL=$(held_control "$vctrl")" EXTRA= "OPTIONS=klu gmin=1e-10 noopiter" \
        "RUN=save $vectors
tran 5p $stop 0 $max_step
let vbp_mv = v(vbp)[0] * 1000
echo \"vbp_mv = \$&vbp_mv\"
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata $work/$name.txt $vectors
echo \"$name deck done\""
}

# Path latency of lock run $1 in ps. The mux's enable registers can hold
# back the first tap edges, so the spine edge is found by time.
path_latency() {
    local pin spine
    pin=$(edges_of "$work/$1.txt" "v(ref_in)" rise 0 | sed -n 3p)
    [ -n "$pin" ] || fail "$1: no third pin edge"
    spine=$(spine_edge_of "$work/$1.txt" "$pin")
    [ -n "$spine" ] || fail "$1: no spine edge after the pin edge at $pin s"
    calc "($spine - $pin) * 1e12"
}

read -r guess_low guess_high <<< "$lock_guesses"
lock_run lock_low "$guess_low"
lock_run lock_high "$guess_high"
run_pair lock_low lock_high
latency_low=$(path_latency lock_low)
latency_high=$(path_latency lock_high)
period_ps=$(calc "$period * 1e12")
vctrl_lock=$(calc "$guess_low + ($period_ps - $latency_low) * ($guess_high - $guess_low) / ($latency_high - $latency_low)")
awk -v v="$vctrl_lock" 'BEGIN { exit !(v > 1.0 && v < 1.6) }' ||
    fail "the lock search left the line's range (vctrl $vctrl_lock V from $latency_low and $latency_high ps)"
lock_run lock "$vctrl_lock"
run_path lock
latency_lock=$(path_latency lock)
awk -v l="$latency_lock" -v p="$period_ps" 'BEGIN { exit !(l - p < 2 && p - l < 2) }' ||
    fail "the path takes $latency_lock ps at the secant's vctrl $vctrl_lock V"
echo "lock: vctrl $vctrl_lock V, path $latency_lock ps (guesses $latency_low ps at $guess_low V, $latency_high ps at $guess_high V)"
vbp_lock=$(calc "$(path_value lock vbp_mv) / 1000")

# ----------------------------------------------------------------------------
# Kick schedule
# ----------------------------------------------------------------------------
# Every kick aims at one spine edge, at tau before it, and each node's window
# is shorter than a period, so no other edge feels it. The phases crowd
# towards the node's crossing, where h changes fastest, and thin out
# towards the window's ends, where a static node recovers slowly. The nodes share six
# runs, two a run, on one timeline with the slow run and the reference,
# whose kick sources are all present at zero charge so that every run has the
# same breakpoints. The spine edge that the third pin edge launches is edge 3
# of the schedule, and edge m follows it by m - 3 periods.
nominal=$work/lock.txt
[ -s "$nominal" ] || fail "the lock run wrote no $nominal"
edge_spine=$(spine_edge_of "$nominal" "$(edges_of "$nominal" "v(ref_in)" rise 0 | sed -n 3p)")
[ -n "$edge_spine" ] || fail "no spine edge of the third pin edge in $nominal"

# d: the node's crossing before spine edge 3, in ps before it
declare -A depth
for node in $node_names; do
    direction=$(awk -v n="$node" '$2 == n { print $3 }' <<< "$nodes")
    depth[$node]=$(awk -v name="v($node)" -v dir="$direction" -v te="$edge_spine" -v p="$period" '
        NR == 1 { for (i = 1; i <= NF; i++) if ($i == name) c = i; if (!c) exit 1; next }
        $1 >= te - 2 * p && $1 <= te { t[++n] = $1; v[n] = $c; if (n == 1 || $c > hi) hi = $c; if (n == 1 || $c < lo) lo = $c }
        END {
            if (!c || n < 10 || hi - lo < 0.05) exit 1
            mid = (hi + lo) / 2; found = 0
            for (i = 2; i <= n; i++) {
                up = v[i - 1] < mid && v[i] >= mid; down = v[i - 1] > mid && v[i] <= mid
                if ((dir == "rise" && up) || (dir == "fall" && down)) { x = t[i - 1] + (t[i] - t[i - 1]) * (mid - v[i - 1]) / (v[i] - v[i - 1]); found = 1 }
            }
            if (!found) exit 1
            printf "%.2f\n", (te - x) * 1e12
        }' "$nominal") || fail "no $direction crossing of $node before the spine edge in $nominal"
done

runs_fast=6
first_target=$((warm_cycles + 1))
fast_edges=$(( $(wc -l <<< "$nodes") * samples / runs_fast ))
vctrl_first=$first_target
vbp_first=$((first_target + 4 * 4))
slow_edges=$((4 * 4 + vbp_kicks * vbp_span))
last_edge=$(( first_target + (fast_edges > slow_edges ? fast_edges : slow_edges) ))
stop=$(calc "$edge_spine + ($last_edge - 3 + 0.3) * $period")
vctrl_charge=$(calc "$kick_charge / 4")

# schedule rows: run source node weight target tau charge
schedule=$work/schedule.txt
{
    index=0
    while read -r source node direction before after weight; do
        run=$(( index % runs_fast + 1 ))
        slot=$(( index / runs_fast ))
        awk -v run="fast$run" -v source="$source" -v node="$node" -v weight="$weight" \
            -v d="${depth[$node]}" -v before="$before" -v after="$after" -v n="$samples" \
            -v slot="$slot" -v per_run=$(( ($(wc -l <<< "$nodes") + runs_fast - 1) / runs_fast )) \
            -v first="$first_target" -v q="$kick_charge" 'BEGIN {
            if (d - after < -20) after = d + 20
            for (s = 0; s < n; s++) {
                u = -1 + 2 * s / (n - 1)
                tau = (u < 0) ? d - after * (-u) ^ 1.6 : d + before * u ^ 1.6
                printf "%s %s %s %s %d %.3f %s\n", run, source, node, weight, first + s * per_run + slot, tau, q
            }
        }'
        index=$((index + 1))
    done <<< "$nodes"

    # vctrl: alternate signs, four cycles apart, read two and three edges on
    for ((k = 0; k < 4; k++)); do
        sign=$(( k % 2 == 0 ? 1 : -1 ))
        echo "slow vctrl vctrl 1 $((vctrl_first + 4 * k)) $(calc "$period_ps / 2") $(calc "$sign * $vctrl_charge")"
    done

    # vbp: one kick every vbp_span cycles, read on the next vbp_span edges
    for ((k = 0; k < vbp_kicks; k++)); do
        echo "slow vbp vbp 1 $((vbp_first + vbp_span * k)) $(calc "$period_ps * ($k + 0.5) / $vbp_kicks") $kick_charge"
    done
} > "$schedule"
awk -v last="$last_edge" '$5 >= last { bad = 1 } END { exit bad }' "$schedule" || fail "the schedule runs past edge $last_edge"

# ----------------------------------------------------------------------------
# Kick runs
# ----------------------------------------------------------------------------
# The control voltage sits on the pump, idle, and the loop capacitor at
# code 4 from its lock value, as in the locked loop between compares.
pump_control() {
    local code_bits=(0 0 0) i
    for i in 0 1 2; do code_bits[i]=$(( (cap_code >> i) & 1 )); done
    echo "Xpump up upb dn dnb vbp setupb soft vtop vctrl vdd 0 charge_pump"
    echo "Xcap  vctrl cap2 cap1 cap0 vtop vdd 0 loop_cap"
    echo "Xrail vctrl vtop rail_hi rail_lo vdd 0 rail_detect"
    echo "Vup    up_source    0 ${1:-0}"
    echo "Vupb   upb_source   0 ${2:-{vdd\}}"
    echo "Vdn    dn_source    0 ${3:-0}"
    echo "Vdnb   dnb_source   0 ${4:-{vdd\}}"
    echo "Vsetupb setupb_source 0 {vdd}"
    echo "Vsoft  soft_source  0 0"
    for i in 0 1 2; do echo "Vcap$i cap${i}_source 0 $([ "${code_bits[i]}" = 1 ] && echo "{vdd}" || echo 0)"; done
    for i in up upb dn dnb setupb soft cap0 cap1 cap2; do echo "R$i ${i}_source $i 100"; done
    echo "@WIRES up upb dn dnb setupb soft cap0 cap1 cap2 rail_hi rail_lo@"
}

# kick sources of one run; the others' kicks stay at zero charge
kick_sources() {
    local live=$1
    awk -v live="$live" -v te="$edge_spine" -v p="$period" -v w="$kick_width" '
        { key = $3; if (!(key in seen)) { seen[key] = ++n; name[n] = key }
          t = te + ($5 - 3) * p - $6 * 1e-12
          amp = ($1 == live) ? 2 * $7 / w : 0
          pwl[key] = pwl[key] sprintf(" %.6e 0 %.6e %.6e %.6e 0", t - w / 2, t, amp, t + w / 2) }
        END { for (i = 1; i <= n; i++) {
                  node = name[i]; label = node; gsub(/\./, "_", label)
                  printf "Ikick_%s 0 %s pwl(0 0%s)\n", label, node, pwl[node] } }' "$schedule"
}

# vctrl two and a half cycles after each positive vctrl kick, in uV from lock
vctrl_probes() {
    awk -v te="$edge_spine" -v p="$period" -v lock="$vctrl_lock" '$3 == "vctrl" && $7 > 0 {
        at = te + ($5 - 3 + 2.5) * p
        printf "let probe = -1\nmeas tran probe find v(vctrl) at=%.6e\n", at
        printf "let probe_uv = (probe - %s) * 1e6\necho \"vctrl_kick%d_uv = $&probe_uv\"\n", lock, k
        k += 2 }' "$schedule"
}

kick_run() {
    local name=$1
    render "$name" "REFERENCE=$reference" "CONTROL=$(pump_control)
.ic v(vctrl)=$vctrl_lock" "EXTRA=$(kick_sources "$name")" "OPTIONS=klu gmin=1e-10 noopiter" \
        "RUN=save v(spine_fb) v(vctrl)
tran 5p $stop 0 $max_step
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata $work/$name.txt v(spine_fb) v(vctrl)
$(vctrl_probes)
echo \"$name deck done\""
}

for name in reference fast1 fast2 fast3 fast4 fast5 fast6 slow; do
    kick_run "$name"
done
run_pair reference fast1
run_pair fast2 fast3
run_pair fast4 fast5
run_pair fast6 slow

# ----------------------------------------------------------------------------
# Noise of every source at the cycle's bias points
# ----------------------------------------------------------------------------
# A zero current source at each node is the input of its .noise run, so
# inoise_spectrum is the node's Norton noise current, S_v / |Z|^2. The path
# is held static with its pin low and high. vctrl and vbp are held at
# their lock values, which keeps their own noise out of the path's nodes.
noise_points="dec 10 1e3 1e11"
injections=""
noise_commands=""
for state in low high; do
    level=0; [ "$state" = high ] && level=$vdd
    noise_commands+="alter vref dc = $level"$'\n'
    for node in $node_names; do
        label=${node//./_}
        noise_commands+="noise v($node) Inoise_$label $noise_points
setplot previous
wrdata $work/noise_${state}_$label.txt inoise_spectrum
destroy all
"
    done
done
for node in $node_names; do
    injections+="Inoise_${node//./_} 0 $node dc 0 ac 1"$'\n'
done
render noise_nodes "REFERENCE=dc 0" "CONTROL=$(held_control "$vctrl_lock")
Vbp_held vbp 0 $vbp_lock" "EXTRA=$injections" "OPTIONS=sparse gmin=1e-10" \
    "RUN=set wr_singlescale
set wr_vecnames
set numdgt=8
${noise_commands}echo \"noise_nodes deck done\""

# vbp with its replica free, and the short-circuit noise current of everything
# on vctrl, held at lock, through a sense of unit gain. The pump is idle, then
# both of its switches are on as in the compare's reset overlap.
render noise_bias "REFERENCE=dc 0" "CONTROL=$(pump_control)
Vctrl vctrl 0 dc $vctrl_lock ac 1
Hsense vctrl_sense 0 Vctrl 1" "EXTRA=Inoise_vbp 0 vbp dc 0 ac 1" "OPTIONS=sparse gmin=1e-10" \
    "RUN=set wr_singlescale
set wr_vecnames
set numdgt=8
op
let idle_na = i(vctrl) * 1e9
echo \"vctrl_idle_na = \$&idle_na\"
noise v(vbp) Inoise_vbp $noise_points
setplot previous
wrdata $work/noise_vbp.txt inoise_spectrum
destroy all
noise v(vctrl_sense) Vctrl $noise_points
setplot previous
wrdata $work/noise_vctrl_idle.txt onoise_spectrum
destroy all
alter vup dc = $vdd
alter vupb dc = 0
op
let up_na = i(vctrl) * 1e9
echo \"vctrl_up_na = \$&up_na\"
alter vup dc = 0
alter vupb dc = $vdd
alter vdn dc = $vdd
alter vdnb dc = 0
op
let dn_na = i(vctrl) * 1e9
echo \"vctrl_dn_na = \$&dn_na\"
alter vup dc = $vdd
alter vupb dc = 0
noise v(vctrl_sense) Vctrl $noise_points
setplot previous
wrdata $work/noise_vctrl_pump.txt onoise_spectrum
destroy all
echo \"noise_bias deck done\""

# Compare of aligned pins at the lock vctrl: the reset overlap sets the share
# of each cycle in which the pump's sources reach vctrl.
render pfd "TEMPLATE=$root/benches/characterise/pfd.sp" SPINE_DELAY=390p "V_MID=$vctrl_lock"
run_pair noise_nodes noise_bias
run_path pfd
t_reset=$(path_value pfd t_reset_ps)

# ----------------------------------------------------------------------------
# Sensitivities
# ----------------------------------------------------------------------------
spine_edges() {
    "$measure" crossings "$work/$1.txt" --vec "v(spine_fb)" --threshold "$(calc "$vdd / 2")" --edge rise \
        > "$work/$1_edges.txt" || fail "no spine edges in $1"
}
for name in reference fast1 fast2 fast3 fast4 fast5 fast6 slow; do
    spine_edges "$name"
done
edge_count=$(awk '$1 == "edges" { print $3 }' "$work/reference_edges.txt")
for name in fast1 fast2 fast3 fast4 fast5 fast6 slow; do
    count=$(awk '$1 == "edges" { print $3 }' "$work/${name}_edges.txt")
    [ "$count" = "$edge_count" ] || fail "$name has $count spine edges against $edge_count in the reference"
done
# Edge 3 of the schedule counted among the reference run's spine edges. Held
# back tap edges leave fewer spine edges before it than pin edges.
spine_index=$(awk -v te="$edge_spine" -v p="$period" '$1 ~ /^edge_[0-9]+_ps$/ {
        split($1, part, "_"); d = $3 * 1e-12 - te; if (d < 0) d = -d
        if (d < p / 4) { print part[2]; exit } }' "$work/reference_edges.txt")
[ -n "$spine_index" ] || fail "the reference run has no spine edge near $edge_spine s"
offset=$((spine_index - 3))
[ "$((edge_count - offset))" -ge "$last_edge" ] ||
    fail "the reference has $edge_count spine edges, fewer than $last_edge after the first $offset"

# shift of edge m: run against reference, ps; tau against the reference's edge
shifts() {
    awk -v o="$offset" 'FNR == 1 { file++ } $1 ~ /^edge_[0-9]+_ps$/ { split($1, part, "_"); t[file, part[2]] = $3 }
        END { for (n = 1; (1, n) in t; n++) if (n - o >= 1) printf "%d %.4f %.4f\n", n - o, t[1, n], t[2, n] - t[1, n] }' \
        "$work/reference_edges.txt" "$work/$1_edges.txt"
}

sensitivity_dir=$work/sensitivity
mkdir -p "$sensitivity_dir"
for run in fast1 fast2 fast3 fast4 fast5 fast6; do
    shifts "$run" > "$work/${run}_shifts.txt"
done
shifts slow > "$work/slow_shifts.txt"

for node in $node_names; do
    label=${node//./_}
    run=$(awk -v n="$node" '$3 == n { print $1; exit }' "$schedule")
    awk -v n="$node" -v te="$edge_spine" -v p="$period" 'FNR == NR { reference[$1] = $2; shift[$1] = $3; next }
        $3 == n { m = $5; kick_ps = (te + (m - 3) * p) * 1e12 - $6
                  printf "%.6e %.6e\n", (reference[m] - kick_ps) * 1e-12, shift[m] * 1e-12 / $7 }' \
        "$work/${run}_shifts.txt" "$schedule" | sort -g > "$sensitivity_dir/$label.txt"
    [ "$(wc -l < "$sensitivity_dir/$label.txt")" = "$samples" ] || fail "sensitivity of $node is incomplete"
done

awk -v te="$edge_spine" -v p="$period" -v span="$vbp_span" 'FNR == NR { reference[$1] = $2; shift[$1] = $3; next }
    $3 == "vbp" { m = $5; kick_ps = (te + (m - 3) * p) * 1e12 - $6
                  for (j = 0; j < span; j++)
                      printf "%.6e %.6e\n", (reference[m + j] - kick_ps) * 1e-12, shift[m + j] * 1e-12 / $7 }' \
    "$work/slow_shifts.txt" "$schedule" | sort -g > "$sensitivity_dir/vbp.txt"

# vctrl: a kick's charge stays on the loop capacitor. Two and three edges
# after each positive kick the line has settled on it; after each negative
# one the sum is back to zero, which checks the baseline.
read -r vctrl_gain vctrl_baseline <<< "$(awk -v q="$vctrl_charge" 'FNR == NR { shift[$1] = $3; next }
    $3 == "vctrl" { m = $5
        for (j = 2; j <= 3; j++) {
            if ($7 > 0) { gain += shift[m + j] * 1e-12 / $7; n++ }
            else { base += (shift[m + j] < 0 ? -shift[m + j] : shift[m + j]); nb++ } } }
    END { if (!n || !nb) exit 1; printf "%.6e %.4f\n", gain / n, base / nb }' "$work/slow_shifts.txt" "$schedule")" ||
    fail "no vctrl kicks in the slow run"
echo "$vctrl_gain" > "$sensitivity_dir/vctrl.txt"

# vctrl step of a kick, from vctrl two and a half cycles after each positive kick
read -r vctrl_step_uv vctrl_cap_ff <<< "$(for name in reference slow; do
        for ((k = 0; k < 4; k += 2)); do path_value "$name" "vctrl_kick${k}_uv"; done
    done | awk -v q="$vctrl_charge" '{ v[NR] = $1 } END {
        step = (v[3] - v[1] + v[4] - v[2]) / 2
        if (step <= 0) exit 1
        printf "%.3f %.2f\n", step, q / (step * 1e-6) * 1e15 }')" ||
    fail "a vctrl kick left no step on vctrl"

# ----------------------------------------------------------------------------
# Sources and loop
# ----------------------------------------------------------------------------
# A node's spectrum is the larger of its two static bias points at each
# frequency. The pump's sources reach vctrl only in the reset overlap, a
# share d of the period. A window passes d^2 of noise that is slow against
# it (flicker) and d (1 - d) more of the white floor, whose aliases fold
# down, so a spectrum S becomes d^2 S + d (1 - d) S_white, with S_white its
# least value above 100 MHz. The idle spectrum takes the rest of the period
# the same way.
spectra_dir=$work/spectra
mkdir -p "$spectra_dir"
sources=$work/jitter_sources.txt
: > "$sources"
for node in $node_names; do
    label=${node//./_}
    awk 'FNR == 1 { file++; next } { if (file == 1) { f[FNR] = $1; a[FNR] = $2; n = FNR }
            else { if ($1 != f[FNR]) bad = 1; if ($2 > a[FNR]) a[FNR] = $2 } }
         END { if (bad || n < 3) exit 1; print "frequency inoise_spectrum"; for (i = 2; i <= n; i++) print f[i], a[i] }' \
        "$work/noise_low_$label.txt" "$work/noise_high_$label.txt" > "$spectra_dir/$label.txt" ||
        fail "the noise runs of $node do not match"
    read -r source weight <<< "$(awk -v n="$node" '$2 == n { print $1, $6 }' <<< "$nodes")"
    echo "$source line $weight sensitivity/$label.txt spectra/$label.txt" >> "$sources"
done
pump_share=$(calc "$t_reset * 1e-12 / $period")
windowed() {
    awk -v d="$1" 'NR == 1 { next } { f[NR] = $1; s[NR] = $2 * $2; n = NR
            if ($1 > 1e8 && (floor == "" || s[NR] < floor)) floor = s[NR] }
        END { if (n < 3 || floor == "") exit 1; print "frequency inoise_spectrum"
              for (i = 2; i <= n; i++) printf "%.6e %.6e\n", f[i], sqrt(d * d * s[i] + d * (1 - d) * floor) }' "$2"
}
windowed "$(calc "1 - $pump_share")" "$work/noise_vctrl_idle.txt" > "$spectra_dir/vctrl_idle.txt" ||
    fail "the idle vctrl spectrum is unreadable"
windowed "$pump_share" "$work/noise_vctrl_pump.txt" > "$spectra_dir/vctrl_pump.txt" ||
    fail "the pump's vctrl spectrum is unreadable"
echo "vbp line 1 sensitivity/vbp.txt noise_vbp.txt" >> "$sources"
echo "vctrl control 1 sensitivity/vctrl.txt spectra/vctrl_idle.txt" >> "$sources"
echo "vctrl control 1 sensitivity/vctrl.txt spectra/vctrl_pump.txt" >> "$sources"

# beta = I_cp |K| / C = I_cp times the edge shift of a unit charge on vctrl
# (negative: charge raises vctrl, which shortens the line)
idle_na=$(path_value noise_bias vctrl_idle_na)
up_na=$(path_value noise_bias vctrl_up_na)
dn_na=$(path_value noise_bias vctrl_dn_na)
pump_ua=$(calc "((($up_na - $idle_na) < 0 ? $idle_na - $up_na : $up_na - $idle_na) + (($dn_na - $idle_na) < 0 ? $idle_na - $dn_na : $dn_na - $idle_na)) / 2000")
beta=$(awk -v i="$pump_ua" -v h="$vctrl_gain" 'BEGIN { printf "%.6f\n", i * 1e-6 * (h < 0 ? -h : h) }')
awk -v b="$beta" 'BEGIN { exit !(b > 0.05 && b < 2) }' || fail "loop gain beta $beta per cycle is not credible"
bandwidth=$(calc "$beta / (2 * 3.14159265358979) / $period")

extracted=schematic
head -3 "$netlist" | grep -qi "extracted" && extracted="extracted line"
"$measure" jitter "$sources" --reference "$(calc "1 / $period")" --bandwidth "$bandwidth" \
    --from "$band_from" --to "$band_to" \
    --expect receiver,line_input,cells,tap_convert,tap_mux,out_buffer,vbp,vctrl \
    --table "$work/phase_noise.txt" --run "jitter bench, $corner, $extracted, tap 7 at vctrl $vctrl_lock V" \
    > "$work/jitter_result.txt" || fail "colvane-measure jitter failed"

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
echo "note: random jitter is an estimate from simulated sensitivities and .noise, at $corner, $extracted"
echo "vctrl_lock_v = $vctrl_lock"
echo "path_latency_ps = $latency_lock"
echo "vctrl_gain_ps_per_mv = $(calc "$vctrl_gain * $vctrl_cap_ff * 1e-15 * 1e12 / 1000")"
echo "vctrl_cap_ff = $vctrl_cap_ff"
echo "vctrl_baseline_ps = $vctrl_baseline"
echo "pump_current_ua = $pump_ua"
echo "reset_overlap_ps = $t_reset"
echo "pump_share = $pump_share"
echo "loop_beta = $beta"
echo "loop_bandwidth_pct = $(calc "100 * $beta / (2 * 3.14159265358979)")"
cat "$work/jitter_result.txt"
echo "cpu_minutes = $(awk '{ s += $1 } END { printf "%.2f", s / 60 }' "$cpu_file")"
