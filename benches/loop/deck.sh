# ----------------------------------------------------------------------------
# deck.sh   Shared deck writers and readers of the loop benches
# ----------------------------------------------------------------------------
# Caller sets: root header netlist work measure vvp period first_edge edge stop lead threshold tap code logic_delay input_delay (try_start also try_stop try_read try_arm verify_offset max_step, optionally verify_width; optional step_at step_size)

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------
# The logic with its presets, for d_cosim. ngspice lower-cases the model's
# strings, so vvp is named relative to the run folder. The entry is 0 (none),
# 1 (release_entry, the wrapper's default) or 2 (locked entry), and is passed
# only when given, so that a wrapper without the parameter still builds.
build_logic() {
    local preset_tap=$1 preset_code=$2 entry=()
    [ $# -lt 3 ] || entry=(-P colvane_loop_cosim.ENTRY="$3")
    iverilog -g2012 -s colvane_loop_cosim \
        -P colvane_loop_cosim.PRESET_TAP="$preset_tap" -P colvane_loop_cosim.PRESET_CODE="$preset_code" "${entry[@]}" \
        -o "$work/$vvp" "$root/benches/cosim/colvane_loop_cosim.sv" \
        $(sed "s|^|$root/|" "$root/rtl/files.f") > "$work/logic_build.log" 2>&1 || {
        echo "error: iverilog failed on the logic, see $work/logic_build.log" >&2
        exit 1
    }
}

# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------
# Reference at 50% duty cycle up to $1 (default stop). With step_at set, every
# edge at or after it comes step_size later. An edge within a femtosecond of
# step_at counts as at it, since the edges are sums of periods.
reference_pwl() {
    awk -v p="$period" -v t0="$first_edge" -v tr="$edge" -v stop="${1:-$stop}" -v vdd="$SIGNOFF_VDD" \
        -v ts="${step_at:-}" -v dt="${step_size:-0}" 'BEGIN {
        printf "0 0"
        for (t = t0; t + p < stop; t += p) {
            r = t + ((ts != "" && t >= ts - 1e-15) ? dt : 0)
            f = t + p/2 + ((ts != "" && t + p/2 >= ts - 1e-15) ? dt : 0)
            printf " %.6e 0 %.6e %s %.6e %s %.6e 0", r - tr/2, r + tr/2, vdd, f - tr/2, vdd, f + tr/2
        }
        print ""
    }'
}

level() {
    [ "$1" = 1 ] && echo "$SIGNOFF_VDD" || echo 0
}

cap_code() {
    echo $(( $1 - 3 ))
}

# ----------------------------------------------------------------------------
# Deck lines
# ----------------------------------------------------------------------------
# Title, macro, supply, spine, reference and the loads of the logic inputs.
# supply is ideal or network; source is the board source's value. The
# reference and the logic's drivers are on the board's ground (node 0), and
# the spine load on the die's ground (the macro's vss).
deck_head() {
    local title=$1 macro=$2 supply=$3 source=${4:-"{vdd}"} i
    echo "$title"
    echo ".include \"$header\""
    echo ".include \"$netlist\""
    echo ".include \"$macro\""
    case "$supply" in
        ideal)
            echo "vsupply vdd 0 $source"
            echo "vground vss 0 0" ;;
        network)
            echo ".include \"$root/benches/supply_network.sp\""
            echo "vsupply board_vdd 0 $source"
            echo "xsupply board_vdd 0 vdd vss supply_network" ;;
        *)  echo "error: unknown supply $supply" >&2; exit 1 ;;
    esac
    echo "xdut ref_in spine_out spine_fb setupb startb soft arm"
    echo "+ sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 cap2 cap1 cap0"
    echo "+ clk_div8 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d_verify d_audit rail_hi rail_lo vdd vss colvane"
    echo "cspine_near spine_out vss 100f"
    echo "rspine spine_out spine_fb 100"
    echo "cspine_far spine_fb vss 100f"
    echo "vref ref_source 0 pwl($(reference_pwl))"
    echo "rref ref_source ref_in 100"
    for i in clk_div8 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d_verify d_audit rail_hi rail_lo; do
        echo "cload_$i $i 0 5f"
    done
}

# Pins held by the bench in a locked start. setupb is high from the start so
# that vctrl keeps its preset through the logic's SETUP cycles, soft is low so
# that no handover comes, and sel and cap never pass through the logic's
# reset values, whose change would share charge onto vctrl and drop spine
# edges.
held_pins() {
    local held_tap=$1 held_code=$2 i bit
    echo "vsetupb_held setupb_held 0 {vdd}"
    echo "rsetupb_held setupb_held setupb 100"
    echo "vsoft_held soft_held 0 0"
    echo "rsoft_held soft_held soft 100"
    for i in 3 4 5 6 7 8 9 10; do
        bit=0; [ "$i" = "$held_tap" ] && bit=1
        echo "vsel${i}_held sel${i}_held 0 $(level $bit)"
        echo "rsel${i}_held sel${i}_held sel$i 100"
    done
    for i in 0 1 2; do
        echo "vcap${i}_held cap${i}_held 0 $(level $(( (held_code >> i) & 1 )))"
        echo "rcap${i}_held cap${i}_held cap$i 100"
    done
}

# Bridges of the logic. $1 lists the nodes that it reads, in the wrapper's bit
# order (default the macro's own outputs).
logic_bridges() {
    local inputs=${1:-" clk_div8 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d_verify d_audit rail_hi rail_lo"}
    local i sensed="" outputs="" driven=""
    for i in clk_div8 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d_verify d_audit rail_hi rail_lo; do
        sensed+=" ${i}_logic"
    done
    for i in setupb startb soft arm sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 cap2 cap1 cap0; do
        outputs+=" ${i}_logic"
        driven+=" ${i}_source"
    done
    echo "alogic_in [$inputs ] [$sensed ] logic_in"
    echo ".model logic_in adc_bridge(in_low=$threshold in_high=$threshold" \
         "rise_delay=$input_delay fall_delay=$input_delay)"
    echo "alogic [$sensed ] [$outputs locked_logic no_fit_logic"
    echo "+ state2_logic state1_logic state0_logic tap3_logic tap2_logic tap1_logic tap0_logic] logic"
    echo ".model logic d_cosim(simulation=\"ivlng\" sim_args=[\"$vvp\"] delay=$logic_delay)"
    echo "alogic_out [$outputs locked_logic ] [$driven locked ] logic_out"
    echo ".model logic_out dac_bridge(out_low=0 out_high=$SIGNOFF_VDD out_undef=$threshold" \
         "t_rise=$edge t_fall=$edge)"
}

# startb and arm reach the macro from the logic, unless named in $@, which the
# bench then holds low. Every other logic output ends on a dummy load.
logic_outputs() {
    local i
    for i in setupb startb soft arm sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 cap2 cap1 cap0; do
        if [[ " $* " == *" $i "* ]]; then
            echo "v${i}_held ${i}_held 0 0"
            echo "r${i}_held ${i}_held $i 100"
            echo "r$i ${i}_source ${i}_unused 100"
            echo "c$i ${i}_unused 0 5f"
        elif [ "$i" = startb ] || [ "$i" = arm ]; then
            echo "r$i ${i}_source $i 100"
        else
            echo "r$i ${i}_source ${i}_unused 100"
            echo "c$i ${i}_unused 0 5f"
        fi
    done
}

# Every logic output reaches the macro, as in the product: the logic runs
# from its reset, or the wrapper holds the pins itself until its entry.
logic_pins() {
    local i
    for i in setupb startb soft arm sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 cap2 cap1 cap0; do
        echo "r$i ${i}_source $i 100"
    done
}

# vctrl at the start of a locked-start run
preset_vctrl() {
    echo ".ic v(xdut.vctrl)=$1"
}

control_block() {
    echo ".options method=trap"
    echo ".control"
    echo "set num_threads=1"
    echo "$1"
    echo ".endc"
    echo ".end"
}

# ----------------------------------------------------------------------------
# Macro and line copies
# ----------------------------------------------------------------------------
# Macro copy $work/colvane_$1.sp in which the $3 instances matching $2 take
# their supply from nodes $4 and $5 in place of vdd and vss. The lines after
# $5 are added before the macro's end.
macro_copy() {
    local variant=$1 pattern=$2 count=$3 supply=$4 ground=$5 found added
    shift 5
    found=$(grep -cE "$pattern" "$root/circuits/colvane.sp") || true
    [ "$found" = "$count" ] ||
        { echo "error: circuits/colvane.sp has $found lines matching '$pattern', not $count" >&2; exit 1; }
    added=$(printf '%s\\n' "$@")
    sed -E "/$pattern/ s/ vdd vss / $supply $ground /" "$root/circuits/colvane.sp" |
        sed "s|^\.ends colvane\$|$added.ends colvane|" > "$work/colvane_$variant.sp"
}

# The drawn line is one flat netlist with a single vdd. Copies of the line and
# the macro in which every element of the line on a node xbias_($2) takes its
# vdd from split_vdd, fed from the macro's vdd through source $3. The line's
# copy is $work/netlist_$1.spice, with split_vdd as its last port, and the
# macro's $work/colvane_$1.sp. Prints the number of elements moved. Only
# extracted nodes named xbias_* are matched, so a netlist without them fails
# here.
line_copy() {
    local variant=$1 group=$2 source=$3 moved
    awk -v group="^xbias_($group)\$" '
        /^\.subckt delay_line / { inside = 1; header = 1 }
        inside && header && !/^\.subckt/ && !/^\+/ { header = 0 }
        inside && header { held = held (held == "" ? "" : "\n") $0; next }
        inside && held != "" {
            sub(/^\.subckt delay_line /, ".subckt delay_line_split ", held)
            print held " split_vdd"
            held = ""
        }
        inside && /^\.ends/ { inside = 0 }
        inside && !/^\*/ {
            hit = 0
            for (i = 2; i <= NF; i++) if ($i ~ group) hit = 1
            if (hit) {
                for (i = 2; i <= NF; i++) if ($i == "vdd") { $i = "split_vdd"; changed = 1 }
                if (changed) moved++
                changed = 0
            }
        }
        { print }
        END { print moved + 0 > "/dev/stderr" }' "$netlist" > "$work/netlist_$variant.spice" 2> "$work/netlist_$variant.moved"
    moved=$(cat "$work/netlist_$variant.moved")
    [ "$moved" -gt 0 ] ||
        { echo "error: $variant: no element of the line's xbias_($group) nodes reaches vdd in $netlist" >&2; exit 1; }
    grep -q "^+ vctrl vbp vtop vdd vss delay_line\$" "$root/circuits/colvane.sp" ||
        { echo "error: circuits/colvane.sp has no line '+ vctrl vbp vtop vdd vss delay_line'" >&2; exit 1; }
    sed -e "s|^+ vctrl vbp vtop vdd vss delay_line\$|+ vctrl vbp vtop vdd vss split_vdd delay_line_split|" \
        -e "s|^\.ends colvane\$|vsplit_vdd split_vdd vdd $source\n.ends colvane|" \
        "$root/circuits/colvane.sp" > "$work/colvane_$variant.sp"
    echo "$moved"
}

# ----------------------------------------------------------------------------
# Runs and their results
# ----------------------------------------------------------------------------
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

# A measure that run $1 printed as "name = value"
value_of() {
    awk -v want="$2" '$1 == want && $2 == "=" { found = 1; print $3; exit } END { if (!found) exit 1 }' \
        "$work/$1.log" || { echo "error: $1 printed no $2" >&2; exit 1; }
}

# A figure in colvane-measure's output $1
field() {
    awk -v want="$2" '$1 == want && $2 == "=" { found = 1; print $3 } END { if (!found) exit 1 }' <<< "$1" ||
        { echo "error: colvane-measure printed no $2" >&2; exit 1; }
}

# Crossings of vector $2 in file $1, direction $3, from $4 to $5 (default
# stop), in seconds
edges_of() {
    local output
    output=$("$measure" crossings "$1" --vec "$2" --threshold "$threshold" --edge "$3" \
        --from "$4" --to "${5:-$stop}") || { echo "error: $output" >&2; exit 1; }
    awk '$1 ~ /^edge_[0-9]+_ps$/ { printf "%.6e\n", $3 / 1e12 }' <<< "$output"
}

# The same, or nothing when there is no such crossing
edges_or_none() {
    local output
    if output=$("$measure" crossings "$1" --vec "$2" --threshold "$threshold" --edge "$3" \
            --from "$4" --to "${5:-$stop}" 2>&1); then
        awk '$1 ~ /^edge_[0-9]+_ps$/ { printf "%.9e\n", $3 / 1e12 }' <<< "$output"
    elif ! grep -q "no $3 crossings of" <<< "$output"; then
        echo "error: $output" >&2
        exit 1
    fi
}

# First such crossing, or nothing
first_edge_of() {
    local list
    list=$(edges_or_none "$@")
    head -n 1 <<< "$list"
}

# Spine edge of file $1 that the reference edge at $2 launches, for a path
# of about one period: the first one more than half a period after it. The
# mux's enable registers can hold back the first tap edges, so an early
# spine edge is paired by time and not by count.
spine_edge_of() {
    first_edge_of "$1" "v(spine_fb)" rise "$(awk -v t="$2" -v p="$period" 'BEGIN { printf "%.6e", t + p / 2 }')"
}

# Lines of the logic's trace in run $1's log. ngspice's progress lines can run
# into the trace, so a line is read wherever it starts.
logic_trace() {
    grep -oE "cosim: [0-9.]+ ns: .*" "$work/$1.log" || true
}

# Copies run $1's data file $2 into $work/$1_latency.txt from lead before
# reference edge $3 on, for colvane-measure, which pairs edges by count from
# the start of its file.
latency_copy_at() {
    awk -v from="$(awk -v t="$3" -v l="$lead" 'BEGIN { printf "%.12e", t - l }')" \
        'NR == 1 || $1 >= from' "$2" > "$work/${1}_latency.txt"
}

# ----------------------------------------------------------------------------
# Locked start
# ----------------------------------------------------------------------------
# Checks that run $1 entered RELEASE on tap and code and never left it.
check_release() {
    local name=$1
    grep -q "state RELEASE tap $tap code $code" "$work/$name.log" ||
        { echo "error: $name: the logic never entered RELEASE on tap $tap, code $code" >&2; exit 1; }
    if grep -Eq "state (SETUP|DETECT|VERIFY) " <(sed -n '/state RELEASE/,$p' "$work/$name.log"); then
        echo "error: $name: the logic left RELEASE or LOCKED" >&2
        exit 1
    fi
}

# Copies run $1's data file $2 into $work/$1_latency.txt from just before the
# first reference edge after the logic's release. Spine edges are paired with
# reference edges by count from the start of the copy, and the preset keeps
# the spine well ahead there, so the first spine edge in the copy is its own.
latency_copy() {
    local name=$1 data=$2 release anchor ahead
    release=$(edges_of "$data" "v(startb_source)" rise 0 | head -n 1)
    [ -n "$release" ] || { echo "error: $name: the logic never raised startb" >&2; exit 1; }
    anchor=$(edges_of "$data" "v(ref_in)" rise "$release" | head -n 1)
    ahead=$(edges_of "$data" "v(spine_fb)" rise "$(awk -v t="$anchor" -v p="$period" 'BEGIN { printf "%.6e", t - p }')" |
        awk -v t="$anchor" '$1 < t { last = $1 } END { print last }')
    if [ -z "$ahead" ] || awk -v a="$anchor" -v s="$ahead" -v l="$lead" 'BEGIN { exit !(a - s < 2 * l) }'; then
        echo "error: $name: the spine is less than $(awk -v l="$lead" 'BEGIN { print 2 * l * 1e12 }') ps ahead of the reference at $anchor s" >&2
        exit 1
    fi
    latency_copy_at "$name" "$data" "$anchor"
}

# colvane-measure's latency figures of run $1 from $2 to $3
latency_of() {
    "$measure" latency "$work/${1}_latency.txt" --ref "v(ref_in)" --out "v(spine_fb)" \
        --threshold "$threshold" --period "$period" --from "$2" --to "$3"
}

# ----------------------------------------------------------------------------
# DETECT and VERIFY try runs
# ----------------------------------------------------------------------------
# Logic outputs as fixed levels, SETUP with arm raised, on tap $1
setup_drivers() {
    local try_tap=$1 try_code i
    try_code=$(cap_code "$try_tap")
    echo "vsetupb setupb_source 0 0"
    echo "vstartb startb_source 0 0"
    echo "vsoft soft_source 0 {vdd}"
    echo "varm arm_source 0 pwl(0 0 $(awk -v t="$try_arm" -v tr="$edge" 'BEGIN { printf "%.6e", t - tr }') 0 $try_arm $SIGNOFF_VDD)"
    for i in 3 4 5 6 7 8 9 10; do
        echo "vsel$i sel${i}_source 0 {$([ "$i" = "$try_tap" ] && echo 1 || echo 0)*vdd}"
    done
    for i in 0 1 2; do
        echo "vcap$i cap${i}_source 0 {$(( (try_code >> i) & 1 ))*vdd}"
    done
    for i in setupb startb soft arm sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 cap2 cap1 cap0; do
        echo "r$i ${i}_source $i 100"
    done
}

# Logic level (0 or 1) of the measure $2_level of run $1
level_at() {
    local value
    value=$(value_of "$1" "${2}_level")
    awk -v x="$value" -v vdd="$SIGNOFF_VDD" 'BEGIN { print (x > vdd / 2) ? 1 : 0 }'
}

# VERIFY decks of tap $1 and of the taps above it, verify_width in all (2
# unless the caller sets it), those not yet known and below any tap already
# rejected, side by side, since the search walks up from a tap that passes.
# Their outcomes go into try_start's outcome; a deck that the search then
# does not read costs its CPU and no wall time.
verify_window() {
    local k pids=() pid failed=0
    for k in $(seq "$1" $(( $1 + ${verify_width:-2} - 1 ))); do
        # the walk never passes a tap already rejected
        [ "$k" -le 10 ] && [ "${outcome[$k]:-}" != 0 ] || break
        [ -z "${outcome[$k]:-}" ] || continue
        {
            deck_head "Colvane verify_$k at $SIGNOFF_CORNER" "$root/circuits/colvane.sp" network
            setup_drivers "$k"
            control_block "save v(d_verify)
tran 5p $try_stop 0 $max_step
meas tran d_verify_level find v(d_verify) at=$try_read"
        } > "$work/verify_$k.sp"
        ( run_deck "verify_$k" ) &
        pids+=("$!:$k")
    done
    # every deck ends before a failure of one stops the search
    for pid in "${pids[@]}"; do
        wait "${pid%%:*}" || failed=1
    done
    [ "$failed" = 0 ] || exit 1
    for pid in "${pids[@]}"; do
        k=${pid#*:}
        outcome[$k]=$(level_at "verify_$k" d_verify)
    done
}

# DETECT at vtop, then VERIFY searched as the logic searches: first
# max(3, k - offset), up while accepted, down while rejected, ending on the
# largest accepted tap. Runs on the clean network supply. Sets start_tap and
# start_code, both 0 when no tap fits, and prints the trace.
try_start() {
    # The window is armed two periods after the retimed mux's latest first leg
    # (doc/notes/loop-verify-first-tap-edge.md)
    local try_stop=${try_stop:-17.1e-9} try_read=${try_read:-17e-9} try_arm=${try_arm:-9e-9}
    local verify_offset=${verify_offset:-3} stop=${try_stop:-17.1e-9} step_at=""
    local probe="" captured="" detected=0 bit i try
    local -A outcome=()

    for i in 1 2 3 4 5 6 7 8 9 10; do
        probe+="meas tran d${i}_level find v(d$i) at=$try_read"$'\n'
    done
    {
        deck_head "Colvane detect at $SIGNOFF_CORNER" "$root/circuits/colvane.sp" network
        setup_drivers 10
        control_block "save v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10)
tran 5p $try_stop 0 $max_step
${probe}"
    } > "$work/detect.sp"
    run_deck detect
    for i in 1 2 3 4 5 6 7 8 9 10; do
        bit=$(level_at detect "d$i")
        captured+=$bit
        if [ "$bit" = 1 ] && [ "$detected" = $((i - 1)) ]; then detected=$i; fi
    done
    echo "detect: d1..d10 = $captured, last tap in sequence = $detected"

    start_tap=0
    start_code=0
    [ "$detected" -ge 3 ] || return 0
    try=$(( detected - verify_offset ))
    [ "$try" -ge 3 ] || try=3
    while :; do
        verify_window "$try"
        echo "verify: tap $try, d_verify = ${outcome[$try]}"
        if [ "${outcome[$try]}" = 1 ]; then
            start_tap=$try
            [ "$try" -lt 10 ] && [ "${outcome[$((try + 1))]:-}" != 0 ] || break
            try=$((try + 1))
        else
            [ "${outcome[$((try - 1))]:-}" != 1 ] && [ "$try" -gt 3 ] || break
            try=$((try - 1))
        fi
    done
    [ "$start_tap" = 0 ] || start_code=$(cap_code "$start_tap")
}
