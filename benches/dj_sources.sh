#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# dj_sources.sh   Deterministic jitter of the locked loop, source by source
# ----------------------------------------------------------------------------
# Runs under signoff as bench dj_sources. Arguments name the variants to run
# (all of them when none is given). Prints figures as "name = number".
set -euo pipefail
shopt -s inherit_errexit

root=$(pwd)
header=${SIGNOFF_HEADER:?run through signoff, which sets SIGNOFF_HEADER}
netlist=${SIGNOFF_NETLIST:?run through signoff, which sets SIGNOFF_NETLIST}
work=${SIGNOFF_DIR:?run through signoff, which sets SIGNOFF_DIR}
measure=$root/build/bin/colvane-measure
[ -x "$measure" ] || { echo "error: $measure is missing; run make first" >&2; exit 1; }
command -v iverilog >/dev/null || { echo "error: iverilog is not installed" >&2; exit 1; }

variants=("$@")
[ ${#variants[@]} -gt 0 ] || variants=(network ideal_supply divider_supply audits_off pump_held)

# ----------------------------------------------------------------------------
# Presets: the loop bench's tap, code and lock vctrl at each corner
# ----------------------------------------------------------------------------
# vctrl starts 50 mV above its lock value, which puts the spine about 100 ps
# ahead at ss. A spine edge less than the PFD's release time ahead of the
# reference lets the first DOWN pulse run a whole period, as at a VERIFY
# outside its guard. The lock values are the schematic line's. The drawn line
# locks about 10 mV higher at ss, which the 50 mV start still covers.
case "$SIGNOFF_CORNER" in
    ss_125C_1v71) tap=4;  code=1; vctrl_lock=1.263 ;;
    tt_027C_1v80) tap=7;  code=4; vctrl_lock=1.320 ;;
    ff_n40C_1v89) tap=10; code=7; vctrl_lock=1.262 ;;
    *) echo "error: no presets for corner $SIGNOFF_CORNER" >&2; exit 1 ;;
esac

# ----------------------------------------------------------------------------
# Timing of the run
# ----------------------------------------------------------------------------
period=2e-9           # 500 MHz
first_edge=2e-9
edge=100e-12
lead=25e-12           # latency file starts this long before the first reference edge after release
settle_from=40e-9     # spread before the window, to show that it has settled
window_from=64e-9     # 31 reference edges to stop
stop=128e-9
max_step=10p
logic_delay=400p
input_delay=1p
threshold=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')

# ----------------------------------------------------------------------------
# Logic: release_entry with the presets, as in the loop bench
# ----------------------------------------------------------------------------
vvp=colvane_loop_cosim.vvp
iverilog -g2012 -s colvane_loop_cosim \
    -P colvane_loop_cosim.PRESET_TAP="$tap" -P colvane_loop_cosim.PRESET_CODE="$code" \
    -o "$work/$vvp" "$root/benches/cosim/colvane_loop_cosim.sv" \
    $(sed "s|^|$root/|" "$root/rtl/files.f") > "$work/logic_build.log" 2>&1 || {
    echo "error: iverilog failed on the logic, see $work/logic_build.log" >&2
    exit 1
}

# Macro with the divider on its own ideal supply, for the divider_supply variant
divider_copy=$work/colvane_divider_supply.sp
divider_line="xdiv ref_aux clk_div8 vdd vss div8"
grep -qx "$divider_line" "$root/circuits/colvane.sp" ||
    { echo "error: circuits/colvane.sp has no line '$divider_line'" >&2; exit 1; }
sed "s|^$divider_line\$|xdiv ref_aux clk_div8 divider_vdd 0 div8\nvdivider divider_vdd 0 {vdd}|" \
    "$root/circuits/colvane.sp" > "$divider_copy"

# ----------------------------------------------------------------------------
# Deck writer
# ----------------------------------------------------------------------------
reference_pwl() {
    awk -v p="$period" -v t0="$first_edge" -v tr="$edge" -v stop="$stop" -v vdd="$SIGNOFF_VDD" 'BEGIN {
        printf "0 0"
        for (t = t0; t + p < stop; t += p)
            printf " %.6e 0 %.6e %s %.6e %s %.6e 0", t - tr/2, t + tr/2, vdd, t + p/2 - tr/2, vdd, t + p/2 + tr/2
        print ""
    }'
}

level() {
    [ "$1" = 1 ] && echo "$SIGNOFF_VDD" || echo 0
}

deck() {
    local variant=$1 macro=$root/circuits/colvane.sp i bit inputs="" sensed="" outputs="" driven=""
    [ "$variant" = divider_supply ] && macro=$divider_copy
    echo "Colvane dj_sources $variant at $SIGNOFF_CORNER"
    echo ".include \"$header\""
    echo ".include \"$netlist\""
    echo ".include \"$macro\""

    # Supply. The spine load, the reference and the logic's drivers are on
    # the board's ground (node 0), as in the loop bench.
    if [ "$variant" = ideal_supply ]; then
        echo "vsupply vdd 0 {vdd}"
        echo "vground vss 0 0"
    else
        echo ".include \"$root/benches/supply_network.sp\""
        echo "vsupply board_vdd 0 {vdd}"
        echo "xsupply board_vdd 0 vdd vss supply_network"
    fi
    echo "xdut ref_in spine_out spine_fb setupb startb soft arm"
    echo "+ sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 cap2 cap1 cap0"
    echo "+ clk_div8 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d_verify d_audit rail_hi rail_lo vdd vss colvane"
    echo "cspine_near spine_out 0 100f"
    echo "rspine spine_out spine_fb 100"
    echo "cspine_far spine_fb 0 100f"
    echo "vref ref_source 0 pwl($(reference_pwl))"
    echo "rref ref_source ref_in 100"
    for i in clk_div8 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d_verify d_audit rail_hi rail_lo; do
        echo "cload_$i $i 0 5f"
    done

    # Pins held by the bench. setupb is high from the start so that vctrl
    # keeps its preset through the logic's SETUP cycles, soft is low so that
    # no handover comes, and sel and cap never pass through the logic's reset
    # values, whose change would share charge onto vctrl and drop spine edges.
    echo "vsetupb_held setupb_held 0 {vdd}"
    echo "rsetupb_held setupb_held setupb 100"
    echo "vsoft_held soft_held 0 0"
    echo "rsoft_held soft_held soft 100"
    for i in 3 4 5 6 7 8 9 10; do
        bit=0; [ "$i" = "$tap" ] && bit=1
        echo "vsel${i}_held sel${i}_held 0 $(level $bit)"
        echo "rsel${i}_held sel${i}_held sel$i 100"
    done
    for i in 0 1 2; do
        echo "vcap${i}_held cap${i}_held 0 $(level $(( (code >> i) & 1 )))"
        echo "rcap${i}_held cap${i}_held cap$i 100"
    done

    # With the audits off, arm stays low and the logic reads a good audit
    # (its tap captured, the audit latch clear) from fixed levels.
    for i in clk_div8 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d_verify d_audit rail_hi rail_lo; do
        sensed+=" ${i}_logic"
        case "$variant:$i" in
            audits_off:d[0-9]*|audits_off:d_verify|audits_off:d_audit)
                bit=0
                [[ $i =~ ^d([0-9]+)$ ]] && [ "${BASH_REMATCH[1]}" -le "$tap" ] && bit=1
                [ "$i" = d_verify ] && bit=1
                echo "v${i}_fixed ${i}_fixed 0 $(level $bit)"
                inputs+=" ${i}_fixed" ;;
            *)  inputs+=" $i" ;;
        esac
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

    # startb reaches the macro from the logic, and arm too unless the audits
    # are off. pump_held keeps startb low, so the PFD stays in reset and the
    # pump never switches. Every other logic output ends on a dummy load.
    for i in setupb startb soft arm sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 cap2 cap1 cap0; do
        case "$variant:$i" in
            *:startb) if [ "$variant" = pump_held ]; then
                          echo "vstartb_held startb_held 0 0"
                          echo "rstartb_held startb_held startb 100"
                          echo "rstartb startb_source startb_unused 100"
                          echo "cstartb startb_unused 0 5f"
                      else
                          echo "rstartb startb_source startb 100"
                      fi ;;
            *:arm)    if [ "$variant" = audits_off ]; then
                          echo "varm_held arm_held 0 0"
                          echo "rarm_held arm_held arm 100"
                          echo "rarm arm_source arm_unused 100"
                          echo "carm arm_unused 0 5f"
                      else
                          echo "rarm arm_source arm 100"
                      fi ;;
            *)        echo "r$i ${i}_source ${i}_unused 100"
                      echo "c$i ${i}_unused 0 5f" ;;
        esac
    done

    echo ".ic v(xdut.vctrl)=$(awk -v v="$vctrl_lock" 'BEGIN { printf "%.3f", v + 0.050 }')"
    echo ".options method=trap"
    echo ".control"
    echo "set num_threads=1"
    # vctrl and the pump's pulses are read against the macro's own ground
    echo "save v(ref_in) v(spine_fb) v(xdut.up) v(xdut.dn) v(xdut.vctrl) v(vss) v(startb_source) i(vsupply)"
    echo "tran 5p $stop 0 $max_step"
    echo "let vctrl_local = v(xdut.vctrl) - v(vss)"
    echo "let up_local = v(xdut.up) - v(vss)"
    echo "let dn_local = v(xdut.dn) - v(vss)"
    echo "meas tran vctrl_max max vctrl_local from=$window_from to=$stop"
    echo "meas tran vctrl_min min vctrl_local from=$window_from to=$stop"
    echo "meas tran vctrl_avg avg vctrl_local from=$window_from to=$stop"
    echo "meas tran supply_current avg i(vsupply) from=$window_from to=$stop"
    echo "set numdgt=12"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "wrdata $work/$variant.txt v(ref_in) v(spine_fb) up_local dn_local vctrl_local v(startb_source)"
    echo ".endc"
    echo ".end"
}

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

value_of() {
    awk -v want="$2" '$1 == want && $2 == "=" { found = 1; print $3; exit } END { if (!found) exit 1 }' \
        "$work/$1.log" || { echo "error: $1 printed no $2" >&2; exit 1; }
}

field() {
    awk -v want="$2" '$1 == want && $2 == "=" { found = 1; print $3 } END { if (!found) exit 1 }' <<< "$1" ||
        { echo "error: colvane-measure printed no $2" >&2; exit 1; }
}

edges_of() {
    local output
    output=$("$measure" crossings "$1" --vec "$2" --threshold "$threshold" --edge "$3" \
        --from "$4" --to "$stop") || { echo "error: $output" >&2; exit 1; }
    awk '$1 ~ /^edge_[0-9]+_ps$/ { printf "%.6e\n", $3 / 1e12 }' <<< "$output"
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
for variant in "${variants[@]}"; do
    case "$variant" in
        network|ideal_supply|divider_supply|audits_off|pump_held) ;;
        *) echo "error: unknown variant $variant" >&2; exit 1 ;;
    esac
    deck "$variant" > "$work/$variant.sp"
    run_deck "$variant"
    data=$work/$variant.txt
    grep -q "state RELEASE tap $tap code $code" "$work/$variant.log" ||
        { echo "error: $variant: the logic never entered RELEASE on tap $tap, code $code" >&2; exit 1; }
    if grep -Eq "state (SETUP|DETECT|VERIFY) " <(sed -n '/state RELEASE/,$p' "$work/$variant.log"); then
        echo "error: $variant: the logic left RELEASE or LOCKED" >&2
        exit 1
    fi

    # Spine edges are paired with reference edges by count from the start of
    # the copy. It starts just before the first reference edge after the
    # logic's release, where the preset keeps the spine well ahead, so the
    # first spine edge in the copy is its own.
    release=$(edges_of "$data" "v(startb_source)" rise 0 | head -n 1)
    [ -n "$release" ] || { echo "error: $variant: the logic never raised startb" >&2; exit 1; }
    anchor=$(edges_of "$data" "v(ref_in)" rise "$release" | head -n 1)
    ahead=$(edges_of "$data" "v(spine_fb)" rise "$(awk -v t="$anchor" -v p="$period" 'BEGIN { printf "%.6e", t - p }')" |
        awk -v t="$anchor" '$1 < t { last = $1 } END { print last }')
    if [ -z "$ahead" ] || awk -v a="$anchor" -v s="$ahead" -v l="$lead" 'BEGIN { exit !(a - s < 2 * l) }'; then
        echo "error: $variant: the spine is less than $(awk -v l="$lead" 'BEGIN { print 2 * l * 1e12 }') ps ahead of the reference at $anchor s" >&2
        exit 1
    fi
    awk -v from="$(awk -v t="$anchor" -v l="$lead" 'BEGIN { printf "%.12e", t - l }')" \
        'NR == 1 || $1 >= from' "$data" > "$work/${variant}_latency.txt"
    latency() {
        "$measure" latency "$work/${variant}_latency.txt" --ref "v(ref_in)" --out "v(spine_fb)" \
            --threshold "$threshold" --period "$period" --from "$1" --to "$2"
    }
    settling=$(latency "$settle_from" "$window_from")
    final=$(latency "$window_from" "$stop")

    # vctrl at each reference edge of the window, linearly interpolated
    sampled=$(edges_of "$data" "v(ref_in)" rise "$window_from" |
        awk -v file="$data" 'NR == FNR { t[++n] = $1; next }
            FNR == 1 { for (c = 1; c <= NF; c++) if ($c == "vctrl_local") col = c; next }
            { while (k < n && t[k + 1] <= $1) { k++; if (FNR > 2) { v = pv + ($col - pv) * (t[k] - pt) / ($1 - pt)
                  if (lo == "" || v < lo) lo = v; if (hi == "" || v > hi) hi = v } }
              pt = $1; pv = $col }
            END { if (col == "" || hi == "") exit 1; printf "%.3f", (hi - lo) * 1e3 }' - "$data") ||
        { echo "error: $variant: no vctrl at the reference edges" >&2; exit 1; }

    # Pump pulse widths in the window, each rise with the fall after it. With
    # the pump held there are none.
    pulses=(up dn)
    [ "$variant" = pump_held ] && pulses=()
    for pulse in "${pulses[@]}"; do
        rises=$(edges_of "$data" "${pulse}_local" rise "$window_from")
        falls=$(edges_of "$data" "${pulse}_local" fall "$window_from")
        widths=$(awk 'NR == FNR { f[++n] = $1; next } { while (k < n && f[k + 1] <= $1) k++
                if (k < n) printf "%.3f\n", (f[k + 1] - $1) * 1e12 }' <(echo "$falls") <(echo "$rises"))
        [ "$(wc -l <<< "$widths")" -ge 30 ] ||
            { echo "error: $variant: fewer than 30 $pulse pulses in the window" >&2; exit 1; }
        eval "${pulse}_widths=\$widths"
    done

    echo "${variant}_settle_spread_ps = $(field "$settling" dj_pp_ps)"
    echo "${variant}_dj_pp_ps = $(field "$final" dj_pp_ps)"
    echo "${variant}_static_phase_error_ps = $(field "$final" static_phase_error_ps)"
    echo "${variant}_edges = $(field "$final" edges)"
    echo "${variant}_vctrl_pp_mv = $(awk -v a="$(value_of "$variant" vctrl_max)" -v b="$(value_of "$variant" vctrl_min)" \
        'BEGIN { printf "%.3f", (a - b) * 1e3 }')"
    echo "${variant}_vctrl_edge_pp_mv = $sampled"
    echo "${variant}_vctrl_mv = $(awk -v a="$(value_of "$variant" vctrl_avg)" 'BEGIN { printf "%.1f", a * 1e3 }')"
    for pulse in "${pulses[@]}"; do
        eval "widths=\$${pulse}_widths"
        awk -v name="${variant}_${pulse}" '{ s += $1; if (NR == 1 || $1 < lo) lo = $1; if (NR == 1 || $1 > hi) hi = $1 }
            END { printf "%s_width_ps = %.1f\n%s_width_pp_ps = %.2f\n", name, s / NR, name, hi - lo }' <<< "$widths"
    done
    echo "${variant}_power_mw = $(awk -v i="$(value_of "$variant" supply_current)" -v v="$SIGNOFF_VDD" \
        'BEGIN { printf "%.3f", -i * v * 1e3 }')"
done
