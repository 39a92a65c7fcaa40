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
source "$root/benches/loop/deck.sh"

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
build_logic "$tap" "$code"

# Macro with the divider on its own ideal supply, for the divider_supply variant
macro_copy divider_supply "^xdiv ref_aux clk_div8 vdd vss div8\$" 1 divider_vdd 0 "vdivider divider_vdd 0 {vdd}"

# ----------------------------------------------------------------------------
# Deck writer
# ----------------------------------------------------------------------------
deck() {
    local variant=$1 macro=$root/circuits/colvane.sp supply=network held="" i bit inputs=""
    [ "$variant" = divider_supply ] && macro=$work/colvane_divider_supply.sp
    [ "$variant" = ideal_supply ] && supply=ideal
    deck_head "Colvane dj_sources $variant at $SIGNOFF_CORNER" "$macro" "$supply"
    held_pins "$tap" "$code"

    # With the audits off, arm stays low and the logic reads a good audit
    # (its tap captured, the audit latch clear) from fixed levels.
    for i in clk_div8 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d_verify d_audit rail_hi rail_lo; do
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
    logic_bridges "$inputs"

    # pump_held keeps startb low, so the PFD stays in reset and the pump never
    # switches.
    [ "$variant" = pump_held ] && held=startb
    [ "$variant" = audits_off ] && held=arm
    logic_outputs $held

    preset_vctrl "$(awk -v v="$vctrl_lock" 'BEGIN { printf "%.3f", v + 0.050 }')"

    # vctrl and the pump's pulses are read against the macro's own ground
    control_block "save v(ref_in) v(spine_fb) v(xdut.up) v(xdut.dn) v(xdut.vctrl) v(vss) v(startb_source) i(vsupply)
tran 5p $stop 0 $max_step
let vctrl_local = v(xdut.vctrl) - v(vss)
let up_local = v(xdut.up) - v(vss)
let dn_local = v(xdut.dn) - v(vss)
meas tran vctrl_max max vctrl_local from=$window_from to=$stop
meas tran vctrl_min min vctrl_local from=$window_from to=$stop
meas tran vctrl_avg avg vctrl_local from=$window_from to=$stop
meas tran supply_current avg i(vsupply) from=$window_from to=$stop
set numdgt=12
set wr_singlescale
set wr_vecnames
wrdata $work/$variant.txt v(ref_in) v(spine_fb) up_local dn_local vctrl_local v(startb_source)"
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
    check_release "$variant"
    latency_copy "$variant" "$data"
    settling=$(latency_of "$variant" "$settle_from" "$window_from")
    final=$(latency_of "$variant" "$window_from" "$stop")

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
