# ----------------------------------------------------------------------------
# transistor.sh   Whole transistor loop started in lock
# ----------------------------------------------------------------------------
# Caller sets deck.sh's globals (but stop) and model, params, tap and code.

source "$root/benches/loop/deck.sh"

# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------
# A figure that file $1 holds as "name = value"
figure_in() {
    awk -v want="$2" '$1 == want && $2 == "=" { found = 1; print $3; exit } END { if (!found) exit 1 }' "$1" ||
        { echo "error: $1 holds no $2" >&2; exit 1; }
}

# Rows of wrdata file $1 from time $2 to $3, with its header, into $4
copy_between() {
    awk -v from="$2" -v to="$3" 'NR == 1 || ($1 >= from && $1 <= to)' "$1" > "$4"
}

# Signed error of the first spine edge after the logic's entry against the
# reference edge that it meets in the PFD, in ps, from a copy that holds just
# those two edges. colvane-measure takes only positive latencies, so an early
# spine edge is paired the other way round (spine as reference) and its sign
# turned.
start_error_of() {
    local data=$1 spine=$2 reference=$3 early=0 output
    awk -v s="$spine" -v r="$reference" 'BEGIN { exit !(s < r) }' && early=1
    if [ "$early" = 1 ]; then
        copy_between "$data" "$(awk -v t="$spine" -v l="$lead" 'BEGIN { printf "%.12e", t - l }')" \
            "$(awk -v t="$reference" -v p="$period" 'BEGIN { printf "%.12e", t + p / 2 }')" "$work/start.txt"
        output=$("$measure" latency "$work/start.txt" --ref "v(spine_fb)" --out "v(ref_in)" \
            --threshold "$threshold" --period "$period")
    else
        copy_between "$data" "$(awk -v t="$reference" -v l="$lead" 'BEGIN { printf "%.12e", t - l }')" \
            "$(awk -v t="$spine" -v p="$period" 'BEGIN { printf "%.12e", t + p / 2 }')" "$work/start.txt"
        output=$("$measure" latency "$work/start.txt" --ref "v(ref_in)" --out "v(spine_fb)" \
            --threshold "$threshold" --period "$period")
    fi
    [ "$(field "$output" edges)" = 1 ] ||
        { echo "error: $work/start.txt pairs $(field "$output" edges) edges, not 1" >&2; exit 1; }
    awk -v e="$(field "$output" static_phase_error_ps)" -v early="$early" 'BEGIN { printf "%.3f\n", early ? -e : e }'
}

# ----------------------------------------------------------------------------
# Transistor run
# ----------------------------------------------------------------------------
# The logic is entered in LOCKED (locked entry) on tap and code, vctrl starts
# at the model's lock point there, and the reference edge that the first
# comparison meets comes step_size late. Prints the run's figures.
transistor_run() {
    local work=$work/transistor
    local handover=10e-9 step_size=100e-12 mhz entry_edge first_reference step_at stop
    local window_from window_to preset_mv preset_v data waves vvp=colvane_loop_cosim.vvp
    mkdir -p "$work"
    mhz=$(awk -v p="$period" 'BEGIN { printf "%.0f", 1e-6 / p }')

    # ------------------------------------------------------------------------
    # Preset: the model's settled lock on this tap and code
    # ------------------------------------------------------------------------
    "$model" lock-point "$params" --freq "$mhz" --tap "$tap" --code "$code" \
        > "$work/lock_point.txt" 2> "$work/lock_point.err" ||
        { echo "error: colvane-model lock-point: $(cat "$work/lock_point.err")" >&2; exit 1; }
    preset_mv=$(figure_in "$work/lock_point.txt" vctrl_mv)
    preset_v=$(awk -v x="$preset_mv" 'BEGIN { printf "%.6f", x / 1e3 }')

    # ------------------------------------------------------------------------
    # Timing
    # ------------------------------------------------------------------------
    # The wrapper hands the logic to clk_div8 after handover, and clk_div8
    # rises on every eighth reference edge from the first, so the logic
    # enters LOCKED on the first of those after handover and startb rises
    # within the next period. A reference step delays the spine only one
    # period later, so the step moves the first reference edge after startb
    # and no earlier one: the spine edge that the start gate takes is then
    # step_size early. The run holds 32 paired edges from there, the last
    # 16 (one whole pattern of the audits) as the final window.
    entry_edge=$(awk -v t0="$first_edge" -v p="$period" -v h="$handover" \
        'BEGIN { n = 0; while (t0 + 8 * n * p < h) n++; printf "%.6e", t0 + 8 * n * p }')
    first_reference=$(awk -v t="$entry_edge" -v p="$period" -v s="$step_size" 'BEGIN { printf "%.6e", t + p + s }')
    step_at=$(awk -v t="$entry_edge" -v p="$period" 'BEGIN { printf "%.6e", t + 0.75 * p }')
    stop=$(awk -v t="$first_reference" -v p="$period" 'BEGIN { printf "%.6e", t + 32.5 * p }')
    window_from=$(awk -v t="$first_reference" -v p="$period" 'BEGIN { printf "%.6e", t + 15.5 * p }')
    window_to=$(awk -v t="$first_reference" -v p="$period" 'BEGIN { printf "%.6e", t + 31.5 * p }')

    # ------------------------------------------------------------------------
    # Deck
    # ------------------------------------------------------------------------
    # d_cosim's outputs take their first values only after its delay, and
    # the bridges drive setupb and cap low until then, which pulled vctrl from
    # 962.7 to 1198 mV at ff at 250 MHz. setupb, soft, sel and cap are
    # therefore held by the bench at the logic's own LOCKED values from the
    # start, and startb and arm come from the logic. A loss of lock then
    # shows in the logic's trace and its locked output, not on vctrl.
    build_logic "$tap" "$code" 2
    waves="v(ref_in) v(spine_fb) v(xdut.up) v(xdut.dn) v(xdut.vctrl) v(startb) v(startb_source) v(locked)"
    {
        deck_head "Colvane transistor run at $SIGNOFF_CORNER" "$root/circuits/colvane.sp" network
        held_pins "$tap" "$code"
        logic_bridges
        logic_outputs
        preset_vctrl "$preset_v"
        control_block "save $waves i(vsupply)
tran 5p $stop 0 $max_step
meas tran supply_current avg i(vsupply) from=$window_from to=$window_to
meas tran vctrl_window avg v(xdut.vctrl) from=$window_from to=$window_to
meas tran locked_end_level find v(locked) at=$stop
rusage tranpoints trantime
set numdgt=12
set wr_singlescale
set wr_vecnames
wrdata $work/transistor.txt $waves"
    } > "$work/transistor.sp"
    run_deck transistor
    data=$work/transistor.txt
    grep -q "cosim: .*locked entry, pins handed to the logic" "$work/transistor.log" ||
        { echo "error: transistor run: the logic was never handed the pins in LOCKED" >&2; exit 1; }
    grep -oE "cosim: [0-9.]+ ns: .*" "$work/transistor.log"

    # ------------------------------------------------------------------------
    # Entry and the first comparison
    # ------------------------------------------------------------------------
    local entry reference spine spine_before start_error down up first_down sign
    entry=$(edges_or_none "$data" "v(startb)" rise 0 "$stop" | head -n 1)
    [ -n "$entry" ] || { echo "error: transistor run: startb never rose" >&2; exit 1; }
    reference=$(edges_or_none "$data" "v(ref_in)" rise "$entry" "$stop" | head -n 1)
    if ! awk -v r="$reference" -v f="$first_reference" -v p="$period" 'BEGIN { exit !(r - f < p / 4 && f - r < p / 4) }'; then
        echo "error: transistor run: startb rose at $entry s, so the first reference edge after it is at" \
             "$reference s and not the stepped edge at $first_reference s" >&2
        exit 1
    fi

    # The mux's enable register passes the selected tap only from that tap's
    # first falling edge, so the spine must carry one edge a period in the
    # four periods before the entry's reference edge.
    spine_before=$(edges_or_none "$data" "v(spine_fb)" rise \
        "$(awk -v t="$reference" -v p="$period" 'BEGIN { printf "%.6e", t - 4.5 * p }')" \
        "$(awk -v t="$reference" -v p="$period" 'BEGIN { printf "%.6e", t - 0.5 * p }')" | grep -c .) || true
    [ "$spine_before" = 4 ] ||
        { echo "error: transistor run: $spine_before spine edges in the four periods before $reference s, not 4" >&2; exit 1; }

    spine=$(edges_or_none "$data" "v(spine_fb)" rise "$entry" "$stop" | head -n 1)
    [ -n "$spine" ] || { echo "error: transistor run: no spine edge after startb rose" >&2; exit 1; }
    start_error=$(start_error_of "$data" "$spine" "$reference")

    down=$(edges_or_none "$data" "v(xdut.dn)" rise "$entry" "$stop" | head -n 1)
    up=$(edges_or_none "$data" "v(xdut.up)" rise "$entry" "$stop" | head -n 1)
    [ -n "$down$up" ] || { echo "error: transistor run: no pump pulse after startb rose" >&2; exit 1; }
    first_down=$(awk -v d="$down" -v u="$up" 'BEGIN { print (d != "" && (u == "" || d < u)) ? 1 : 0 }')
    # DOWN lowers vctrl and slows the line, so it reduces an early spine's error
    sign=$(awk -v d="$first_down" -v e="$start_error" 'BEGIN { print ((d == 1 && e < 0) || (d == 0 && e > 0)) ? 1 : 0 }')

    # ------------------------------------------------------------------------
    # Lock held
    # ------------------------------------------------------------------------
    # A failed audit sends the logic to SETUP, so a trace that stays in
    # LOCKED from the entry to the end shows that every audit passed.
    local rise falls entered after locked_transistor=1
    rise=$(edges_or_none "$data" "v(locked)" rise 0 "$stop" | head -n 1)
    falls=""
    [ -z "$rise" ] || falls=$(edges_or_none "$data" "v(locked)" fall "$rise" "$stop")
    entered=$(grep -oE "state [A-Z0-9]+ tap [0-9]+ code [0-9]+" "$work/transistor.log" |
        awk '$2 == "LOCKED" { found = 1 } found') || true
    after=$(awk 'NR > 1 && $2 != "LOCKED"' <<< "$entered")
    if [ -z "$rise" ]; then
        echo "the logic's locked output never rose"
        locked_transistor=0
    elif awk -v r="$rise" -v e="$entry" -v p="$period" 'BEGIN { exit !(r > e + p) }'; then
        echo "locked rose at $rise s, after the entry at $entry s"
        locked_transistor=0
    fi
    if [ -n "$falls" ]; then
        echo "locked fell at $(awk '{ printf "%.2f ns ", $1 * 1e9 }' <<< "$falls")"
        locked_transistor=0
    fi
    [ "$(level_at transistor locked_end)" = 1 ] || locked_transistor=0
    if [ -z "$entered" ]; then
        echo "the logic's trace holds no LOCKED state"
        locked_transistor=0
    elif [ "$(head -n 1 <<< "$entered")" != "state LOCKED tap $tap code $code" ]; then
        echo "the logic entered LOCKED as '$(head -n 1 <<< "$entered")', not on tap $tap, code $code"
        locked_transistor=0
    fi
    if [ -n "$after" ]; then
        echo "the logic left LOCKED: $(head -n 1 <<< "$after")"
        locked_transistor=0
    fi

    # ------------------------------------------------------------------------
    # Final window
    # ------------------------------------------------------------------------
    # colvane-measure pairs edges by count from the start of its copy, which
    # therefore starts between a reference edge and its own spine edge: at
    # the entry's reference edge, or, when the spine was not ahead there, at
    # the first later one where it is.
    local anchor="" candidate ahead final whole edges largest one_period current vctrl_window
    for candidate in $(edges_or_none "$data" "v(ref_in)" rise \
            "$(awk -v t="$reference" -v p="$period" 'BEGIN { printf "%.6e", t - p / 4 }')" "$window_from"); do
        ahead=$(edges_or_none "$data" "v(spine_fb)" rise \
            "$(awk -v t="$candidate" -v p="$period" 'BEGIN { printf "%.6e", t - p / 2 }')" "$candidate" | tail -n 1)
        if [ -n "$ahead" ] && awk -v r="$candidate" -v s="$ahead" -v l="$lead" 'BEGIN { exit !(r - s >= 2 * l) }'; then
            anchor=$candidate
            break
        fi
    done
    [ -n "$anchor" ] || { echo "error: transistor run: the spine is never $(awk -v l="$lead" 'BEGIN { print 2 * l * 1e12 }') ps" \
        "ahead of the reference before the final window, so no edge can be paired" >&2; exit 1; }
    [ "$anchor" = "$reference" ] ||
        echo "the spine was not ahead of the reference at the entry; edges are paired from $anchor s"
    latency_copy_at transistor "$data" "$anchor"
    final=$(latency_of transistor "$window_from" "$window_to")
    edges=$(field "$final" edges)
    [ "$edges" = 16 ] || { echo "error: transistor run: $edges paired edges in the final window, not 16" >&2; exit 1; }
    whole=$(latency_of transistor "$(awk -v t="$anchor" -v p="$period" 'BEGIN { printf "%.6e", t - p / 4 }')" "$window_to")
    largest=$(field "$whole" largest_error_ps)
    one_period=$(awk -v n="$(field "$whole" latency_periods)" -v e="$largest" -v p="$period" \
        'BEGIN { print (n == 1 && e < p * 0.5e12 && -e < p * 0.5e12) ? 1 : 0 }')
    current=$(value_of transistor supply_current)
    vctrl_window=$(value_of transistor vctrl_window)

    echo "transistor_tap = $tap"
    echo "transistor_code = $code"
    echo "preset_vctrl_mv = $preset_mv"
    echo "model_lock_error_ps = $(figure_in "$work/lock_point.txt" settled_error_ps)"
    echo "entry_ns = $(awk -v t="$entry" 'BEGIN { printf "%.3f", t * 1e9 }')"
    echo "first_reference_ns = $(awk -v t="$reference" 'BEGIN { printf "%.3f", t * 1e9 }')"
    echo "start_error_ps = $start_error"
    echo "first_pulse_down_transistor = $first_down"
    echo "first_correction_sign = $sign"
    echo "locked_transistor = $locked_transistor"
    echo "largest_error_transistor_ps = $largest"
    echo "one_period_transistor = $one_period"
    echo "window_vctrl_mv = $(awk -v x="$vctrl_window" 'BEGIN { printf "%.1f", x * 1e3 }')"
    echo "latency_ps = $(field "$final" latency_ps)"
    echo "latency_periods = $(field "$final" latency_periods)"
    echo "static_phase_error_ps = $(field "$final" static_phase_error_ps | awk '{ printf "%.3f", ($1 < 0) ? -$1 : $1 }')"
    echo "dj_pp_ps = $(field "$final" dj_pp_ps)"
    # Current is read at the board source, so power_mw holds the network's own loss
    echo "power_mw = $(awk -v i="$current" -v v="$SIGNOFF_VDD" 'BEGIN { printf "%.3f", -i * v * 1e3 }')"

    # ------------------------------------------------------------------------
    # Model on the same start
    # ------------------------------------------------------------------------
    # A model that disagrees is a result: without settling_error_pct the
    # model_agreement row fails.
    if [ "$anchor" != "$reference" ]; then
        echo "no settling_error_pct: the edges from the entry could not be paired"
    elif "$model" agree "$params" "$work/transistor_latency.txt" --ref "v(ref_in)" --out "v(spine_fb)" \
            --threshold "$threshold" --period "$period" --tap "$tap" --code "$code" --start locked \
            --from "$reference" --vctrl-mv "$preset_mv" --step-ps "$(awk -v s="$step_size" 'BEGIN { print s * 1e12 }')" \
            > "$work/agree.txt" 2> "$work/agree.err"; then
        cat "$work/agree.txt"
        grep -q "^settling_error_pct = " "$work/agree.txt" ||
            { echo "error: colvane-model agree printed no settling_error_pct" >&2; exit 1; }
    else
        echo "no settling_error_pct: $(cat "$work/agree.err")"
    fi
}

# ----------------------------------------------------------------------------
# Parts of the loop benches
# ----------------------------------------------------------------------------
# CPU seconds of this shell and its finished children into cpu_seconds, by
# way of $work/$1.times. times must run in this shell, because a command
# substitution's children are its own.
children_cpu() {
    times > "$work/$1.times"
    cpu_seconds=$(awk '{ for (i = 1; i <= 2; i++) { split($i, t, /[ms]/); total += t[1] * 60 + t[2] } }
        END { printf "%.1f", total }' "$work/$1.times")
}

# Ends process $1 and everything it started, by process id
stop_tree() {
    local child
    for child in $(pgrep -P "$1" 2> /dev/null); do
        stop_tree "$child"
    done
    kill "$1" 2> /dev/null || true
}

wait_characterise() {
    if ! wait "$1"; then
        echo "error: benches/characterise.sh failed, see $work/characterise.log" >&2
        tail -n 20 "$work/characterise.log" >&2
        exit 1
    fi
    [ -s "$params" ] || { echo "error: benches/characterise.sh wrote no $params" >&2; exit 1; }
    grep -E "^timing: all decks" "$work/characterise.log" | sed 's/^timing: all decks/timing: characterisation/'
}

# One run in the background, its output in $work/$1.out and .err, its
# status, wall and CPU seconds in $work/$1.status. The run has its own
# subshell, so that its exit on a failure ends only it.
run_part() {
    local name=$1 status=0 start=$SECONDS
    ( "$name" ) > "$work/$name.out" 2> "$work/$name.err" &
    wait $! || status=$?
    children_cpu "$name"
    echo "$status $((SECONDS - start)) $cpu_seconds" > "$work/$name.status"
}

# Timing of each part; a part that failed or left no status fails the bench.
report_parts() {
    local name label status wall cpu failed=0
    for name in "$@"; do
        if ! read -r status wall cpu < "$work/$name.status"; then
            echo "error: $name left no status" >&2
            failed=1
            continue
        fi
        label=${name%_run}
        echo "timing: ${label//_/ } run, $wall s wall, $cpu s cpu"
        if [ "$status" != 0 ]; then
            echo "error: the ${label//_/ } run failed (exit $status):" >&2
            cat "$work/$name.err" >&2
            failed=1
        fi
    done
    [ "$failed" = 0 ] || exit 1
}

# ----------------------------------------------------------------------------
# Loop bench: settling run and transistor run
# ----------------------------------------------------------------------------
# Characterises the corner beside DETECT and VERIFY and fits the settling
# run's behavioural blocks once the parameters are there; then runs both
# runs side by side from the tap and code of DETECT and VERIFY, and prints
# each run's figures under its own title, and locked from both. Caller sets
# the globals of both runs.
# The background jobs' process ids are global, so that the exit trap still
# sees them after loop_bench has returned.
loop_bench() {
    local try_cpu try_wall figure locked=1 fit_status wall cpu

    # Every part waits for the corner's parameters or for the search, so
    # the characterisation runs at the loop's own priority.
    params=$work/params.txt
    rm -f "$params" "$work/try.status" "$work/settling_fit_run.status" "$work/settling_run.status" \
        "$work/transistor_run.status"
    "$root/benches/characterise.sh" "$params" > "$work/characterise.log" 2>&1 &
    characterise_pid=$!
    trap 'exit 143' TERM INT

    # DETECT and VERIFY beside the characterisation, in a subshell of its
    # own, so that its CPU time leaves out the characterisation's. Four
    # VERIFY decks at a time: the search is the head of the bench's longest
    # chain, and at ff it walks from tap 7 to tap 10.
    SECONDS=0
    (
        verify_width=4
        try_start
        children_cpu try
        echo "$start_tap $start_code $cpu_seconds $SECONDS" > "$work/try.status"
    ) &
    try_pid=$!
    trap 'stop_tree "$characterise_pid"; stop_tree "$try_pid"' EXIT

    # The settling run's fit needs only the parameters, so it runs before
    # the search has ended.
    wait_characterise "$characterise_pid"
    run_part settling_fit_run &
    fit_pid=$!
    trap 'stop_tree "$try_pid"; stop_tree "$fit_pid"' EXIT

    wait "$try_pid" || { echo "error: the DETECT and VERIFY runs failed" >&2; exit 1; }
    read -r start_tap start_code try_cpu try_wall < "$work/try.status"
    echo "timing: DETECT and VERIFY, $try_wall s wall, $try_cpu s cpu"
    if [ "$start_tap" = 0 ]; then
        echo "no tap fits at $SIGNOFF_CORNER: no_fit, the loop is not started"
        echo "locked = 0"
        return 0
    fi
    tap=$start_tap
    code=$start_code

    run_part transistor_run &
    transistor_pid=$!
    trap 'stop_tree "$fit_pid"; stop_tree "$transistor_pid"' EXIT
    wait "$fit_pid" || true
    fit_status=1
    read -r fit_status wall cpu < "$work/settling_fit_run.status" || true
    if [ "$fit_status" = 0 ]; then
        run_part settling_run &
        settling_pid=$!
        trap 'stop_tree "$settling_pid"; stop_tree "$transistor_pid"' EXIT
        wait "$settling_pid" || true
    fi
    wait "$transistor_pid" || true
    trap - EXIT

    echo "# settling run: line, tap converters and div8 behavioural and fitted at this corner," \
         "the logic from reset into RELEASE on tap $tap, code $code (release_entry), through soft mode to a declared lock"
    cat "$work/settling_fit_run.out"
    [ ! -f "$work/settling_run.out" ] || cat "$work/settling_run.out"
    echo "# transistor run: the whole macro on the supply network, the logic entered in LOCKED" \
         "on tap $tap, code $code, vctrl at the model's lock point, the reference 100 ps late at the start"
    cat "$work/transistor_run.out"
    report_parts settling_fit_run settling_run transistor_run

    # locked needs the declared and held lock of the settling run, and the
    # transistor run's held lock, one period and first correction. settled is
    # printed beside it. A figure that a run did not print counts as not met.
    for figure in settling_run:locked_settling transistor_run:locked_transistor \
            transistor_run:one_period_transistor transistor_run:latency_periods transistor_run:first_correction_sign; do
        awk -v want="${figure#*:}" '$1 == want && $2 == "=" && $3 == 1 { found = 1 } END { exit !found }' \
            "$work/${figure%%:*}.out" || locked=0
    done
    echo "locked = $locked"
}
