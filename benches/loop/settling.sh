# ----------------------------------------------------------------------------
# settling.sh   Settling run with the line, converters and div8 fitted
# ----------------------------------------------------------------------------
# Caller sets: root header netlist work measure model period params and deck.sh's globals;
# first_edge edge lead threshold logic_delay input_delay max_step default when unset.

source "$root/benches/loop/deck.sh"

# ----------------------------------------------------------------------------
# Constants of the behavioural blocks
# ----------------------------------------------------------------------------
# A stage of behavioural.sp at these widths crosses its midpoint after
# 0.8314 of 0.5 / rate (2 ps time step); the fit measures the factor again
# in its own check deck.
behavioural_width=0.05
behavioural_drive=0.05
behavioural_shape=0.8314

# The fit decks start from the operating point at a forced vctrl, so their
# reference starts at once and the second edge is read.
fit_start=0.2e-9

# Last stages of the converter (7 and 3 um against 1.4 and 0.6 um) and the
# divider's output driver
converter_out_ohm=400
converter_lat_ohm=2000
divider_ohm=300
divider_edge=40e-12
divider_input_farad=2e-15

settling_fail() {
    echo "error: settling: $*" >&2
    exit 1
}

# ----------------------------------------------------------------------------
# Netlist and top level of the settling run
# ----------------------------------------------------------------------------
# The run's netlist is the corner's without the line, the converters and div8,
# so no deck of the run can place their transistors, and with the line's
# replica bias (delay_line_replica: vctrl vbp vtop vdd vss) taken out of it.
# In an extracted line the replica is every device on a net of the bias
# instance (xbias_*), with the wiring capacitance of those nets and of vctrl,
# vbp and vtop; a coupling capacitance to a net left out goes to vss.
settling_netlist() {
    awk 'tolower($1) == ".subckt" && ($2 == "div8" || $2 == "div8_toggle" || $2 == "delay_line" || $2 == "tap_convert") { skip = 1 }
        !skip { print }
        tolower($1) == ".ends" && skip { skip = 0 }' "$netlist" > "$work/netlist.spice"
    if grep -Eqi "^\.subckt replica_bias " "$netlist"; then
        printf '%s\n' ".subckt delay_line_replica vctrl vbp vtop vdd vss" \
            "xbias vctrl vbp vtop vdd vss replica_bias" ".ends delay_line_replica" > "$work/replica.spice"
    else
        awk 'tolower($1) == ".subckt" && $2 == "delay_line" { inside = 1; next }
            inside && tolower($1) == ".ends" { inside = 0 }
            !inside { next }
            /^\+/ { print "error: continued line in the extracted delay_line" > "/dev/stderr"; exit 1 }
            function kept(net) { return net ~ /^xbias_/ || net == "vctrl" || net == "vbp" || net == "vtop" || net == "vdd" || net == "vss" }
            function bias(net) { return net ~ /^xbias_/ || net == "vctrl" || net == "vbp" || net == "vtop" }
            toupper(substr($1, 1, 1)) == "X" {
                for (i = 2; i <= NF && $i !~ /^sky130_/; i++) if ($i ~ /^xbias_/) { devices[++n] = $0; break }
                next
            }
            toupper(substr($1, 1, 1)) == "C" {
                a = $2; b = $3
                if (kept(a) && kept(b)) { devices[++n] = $0; next }
                if (bias(a) && !kept(b)) { $3 = "vss"; devices[++n] = $0; next }
                if (bias(b) && !kept(a)) { $2 = "vss"; devices[++n] = $0; next }
                next
            }
            END {
                if (n < 10) { print "error: no replica devices (xbias_*) in the extracted delay_line" > "/dev/stderr"; exit 1 }
                print ".subckt delay_line_replica vctrl vbp vtop vdd vss"
                for (i = 1; i <= n; i++) print devices[i]
                print ".ends delay_line_replica"
            }' "$netlist" > "$work/replica.spice" || settling_fail "no replica bias in the delay_line of $netlist"
    fi
    grep -Eqi "^\.subckt (div8|div8_toggle|delay_line|tap_convert) " "$work/netlist.spice" &&
        settling_fail "a replaced block is left in the netlist"
    grep -Eqi "^\.subckt delay_line_replica " "$work/replica.spice" || settling_fail "no delay_line_replica written"
}

# Copy of the top level with the three blocks' instances renamed
settling_macro() {
    sed -E -e 's/^(\+ vctrl vbp vtop vdd vss) delay_line$/\1 delay_line_behavioural/' \
        -e 's/^(xconv[0-9]+ .* vbp vdd vss) tap_convert$/\1 tap_convert_behavioural/' \
        -e 's/^(xdiv ref_aux clk_div8 vdd vss) div8$/\1 div8_behavioural/' \
        "$root/circuits/colvane.sp" > "$work/colvane_settling.sp"
    [ "$(grep -c " delay_line_behavioural$" "$work/colvane_settling.sp")" = 1 ] &&
        [ "$(grep -c " tap_convert_behavioural$" "$work/colvane_settling.sp")" = 10 ] &&
        [ "$(grep -c " div8_behavioural$" "$work/colvane_settling.sp")" = 1 ] &&
        ! grep -Eq " (delay_line|tap_convert|div8)$" "$work/colvane_settling.sp" ||
        settling_fail "the instances of the line, converters and div8 in circuits/colvane.sp were not all renamed"
}

# ----------------------------------------------------------------------------
# Fit decks
# ----------------------------------------------------------------------------
# The macro's own wire estimates on the named nets, from circuits/colvane.sp
macro_wires() {
    awk -v want="$*" 'BEGIN { n = split(want, list, " "); for (i = 1; i <= n; i++) need[list[i]] = 1 }
        tolower($1) ~ /^cw_/ && ($2 in need) && $3 == "vss" { print $1, $2, "vss", $4; found[$2] = 1 }
        END { for (net in need) if (!(net in found)) { print "error: no wire estimate for " net > "/dev/stderr"; exit 1 } }' \
        "$root/circuits/colvane.sp" || exit 1
}

fit_head() {
    local title=$1 kind=$2
    echo "Colvane settling fit: $title, $kind, at $SIGNOFF_CORNER"
    echo ".include \"$header\""
    if [ "$kind" = behavioural ]; then
        echo ".include \"$work/netlist.spice\""
        echo ".include \"$work/replica.spice\""
        echo ".include \"$work/behavioural_fit.sp\""
        echo ".include \"$root/benches/loop/behavioural.sp\""
    else
        echo ".include \"$netlist\""
    fi
    echo ".csparam vdd_cs = {vdd}"
    echo "vsupply vdd 0 {vdd}"
    echo "vground vss 0 0"
    echo "vref ref_source 0 pulse(0 {vdd} $fit_start $edge $edge" \
         "$(awk -v p="$period" -v e="$edge" 'BEGIN { print p / 2 - e }') $period)"
    echo "rref ref_source ref_in 100"
}

# Receivers, line, converters, mux with tap 3 selected, spine and the
# disarmed edge detector as in the macro, with vctrl forced to each point of
# fit_vctrl. Prints per point the receiver's delay, the taps from ref_in, the
# converter's delays to mux3 and lat4 and vbp.
line_fit_deck() {
    local kind=$1 line=delay_line conv=tap_convert i k stop control=""
    if [ "$kind" = behavioural ]; then
        line=delay_line_behavioural
        conv=tap_convert_behavioural
    fi
    # to tap 10 at the slowest point, or to the converters' falling edges on
    # taps 3 and 4 half a period after their rise (the later at 250 MHz)
    stop=$(awk -v t="$fit_start" -v p="$period" -v c="$fit_slowest" \
        'BEGIN { w = 12 * c; if (4 * c + p / 2 > w) w = 4 * c + p / 2; printf "%.6e", t + p + w + 1e-9 }')
    fit_head "line and converters" "$kind"
    echo "xref ref_in ref vdd vss in_buffer"
    echo "xfb spine_fb fb vdd vss in_buffer"
    echo "xaux ref_in ref_aux vdd vss in_buffer"
    echo "vctrl vctrl 0 1"
    echo "xline ref tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10"
    echo "+ vctrl vbp vtop vdd vss $line"
    for i in 1 2 3 4 5 6 7 8 9 10; do
        echo "xconv$i tp$i tn$i mux$i lat$i vbp vdd vss $conv"
    done
    for i in 3 4 5 6 7 8 9 10; do
        echo "vsel$i sel${i}_source 0 $(level "$([ "$i" = 3 ] && echo 1 || echo 0)")"
        echo "rsel$i sel${i}_source sel$i 100"
    done
    echo "xmux mux3 mux4 mux5 mux6 mux7 mux8 mux9 mux10 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10"
    echo "+ mux_out vdd vss tap_mux"
    echo "xout mux_out spine_out vdd vss out_buffer"
    echo "cspine_near spine_out vss 100f"
    echo "rspine spine_out spine_fb 100"
    echo "cspine_far spine_fb vss 100f"
    echo "varm arm_source 0 0"
    echo "rarm arm_source arm 100"
    echo "xedge lat1 lat2 lat3 lat4 lat5 lat6 lat7 lat8 lat9 lat10 ref_aux fb arm"
    echo "+ sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10"
    echo "+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d_verify d_audit vdd vss edge_detect"
    echo "vstartb startb_source 0 {vdd}"
    echo "rstartb startb_source startb 100"
    echo "xgate ref fb startb vss ref_g fb_g pfd_rst up_hold vdd vss start_gate"
    echo "xref_dummy ref vdd ref_dummy_y vdd vss edge_detect_nandin"
    echo "xfb_dummy fb fb_dummy_p fb_dummy_n vdd vss line_input"
    echo "xaux_dummy_li ref_aux aux_dummy_p aux_dummy_n vdd vss line_input"
    echo "xaux_dummy_sg ref_aux vss vss vss aux_dummy_ref_g aux_dummy_fb_g aux_dummy_rst aux_dummy_hold vdd vss start_gate"
    macro_wires ref fb ref_aux vctrl vtop vbp mux_out mux1 mux2 mux3 mux4 mux5 mux6 mux7 mux8 mux9 mux10 \
        lat1 lat2 lat3 lat4 lat5 lat6 lat7 lat8 lat9 lat10 startb sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10

    # One transient a point. Every measure is preset and checked, since a
    # failed one keeps its old value.
    for ((k = 0; k < ${#fit_vctrl[@]}; k++)); do
        control+="alter vctrl dc = ${fit_vctrl[k]}
tran 5p $stop 0 $max_step
let t_pin = -1
meas tran t_pin when v(ref_in)=\$&half rise=2
let t_ref = -1
meas tran t_ref when v(ref)=\$&half rise=1 td=\$&t_pin
if t_pin le 0 or t_ref le t_pin
  echo \"error: no reference edge at point $k\"
  quit 1
end
let t_prev = t_pin
foreach j 1 2 3 4 5 6 7 8 9 10
  let x\$j = v(tp\$j) - v(tn\$j)
  let t_now = -1
  meas tran t_now when x\$j=0 rise=1 td=\$&t_prev
  if t_now le t_prev
    echo \"error: tap \$j has no edge at point $k\"
    quit 1
  end
  let tap\$j = t_now
  let t_prev = t_now
  let x = (t_now - t_pin) * 1e12
  echo \"point_${k}_tap_\$j = \$&x\"
end
let t3f = -1
let t4f = -1
meas tran t3f when x3=0 fall=1 td=\$&tap3
meas tran t4f when x4=0 fall=1 td=\$&tap4
let out_r = -1
let out_f = -1
let lat_r = -1
let lat_f = -1
meas tran out_r when v(mux3)=\$&half rise=1 td=\$&tap3
meas tran out_f when v(mux3)=\$&half fall=1 td=\$&t3f
meas tran lat_r when v(lat4)=\$&half rise=1 td=\$&tap4
meas tran lat_f when v(lat4)=\$&half fall=1 td=\$&t4f
let t_from = t_pin - per
let vbp_avg = -1
meas tran vbp_avg avg v(vbp) from=\$&t_from to=\$&t_pin
if t3f le tap3 or t4f le tap4 or out_r le tap3 or out_f le t3f or lat_r le tap4 or lat_f le t4f or vbp_avg le 0
  echo \"error: a converter edge is missing at point $k\"
  quit 1
end
let x = (t_ref - t_pin) * 1e12
echo \"point_${k}_ref = \$&x\"
let x = (out_r - tap3) * 1e12
echo \"point_${k}_out_rise = \$&x\"
let x = (out_f - t3f) * 1e12
echo \"point_${k}_out_fall = \$&x\"
let x = (lat_r - tap4) * 1e12
echo \"point_${k}_lat_rise = \$&x\"
let x = (lat_f - t4f) * 1e12
echo \"point_${k}_lat_fall = \$&x\"
echo \"point_${k}_vbp = \$&vbp_avg\"
destroy \$curplot
"
    done
    control_block "let vsup = \$&vdd_cs
let half = vsup / 2
let per = $period
${control}echo \"fit deck done\"
quit 0"
}

# div8 on ref_aux with the macro's loads there. Each output edge is read
# after the ref_aux edge before it.
divider_fit_deck() {
    local kind=$1 divider=div8 stop
    [ "$kind" = behavioural ] && divider=div8_behavioural
    stop=$(awk -v t="$fit_start" -v p="$period" 'BEGIN { printf "%.6e", t + 22 * p }')
    fit_head div8 "$kind"
    echo "xaux ref_in ref_aux vdd vss in_buffer"
    echo "xaux_nand ref_aux vdd aux_nand_y vdd vss edge_detect_nandin"
    echo "xaux_dummy_li ref_aux aux_dummy_p aux_dummy_n vdd vss line_input"
    echo "xaux_dummy_sg ref_aux vss vss vss aux_dummy_ref_g aux_dummy_fb_g aux_dummy_rst aux_dummy_hold vdd vss start_gate"
    echo "xdiv ref_aux clk_div8 vdd vss $divider"
    echo "cload_clk_div8 clk_div8 0 5f"
    macro_wires ref_aux clk_div8
    control_block "let vsup = \$&vdd_cs
let half = vsup / 2
let per = $period
tran 5p $stop 0 $max_step
let t_aux = -1
let t_up = -1
let t_down = -1
meas tran t_aux when v(ref_aux)=\$&half rise=1
meas tran t_up when v(clk_div8)=\$&half rise=2
meas tran t_down when v(clk_div8)=\$&half fall=2
if t_aux le 0 or t_up le t_aux or t_down le t_aux
  echo \"error: div8 gave no second edge\"
  quit 1
end
let x = t_up - t_aux
let x = (x - floor(x / per) * per) * 1e12
echo \"div_rise = \$&x\"
let x = t_down - t_aux
let x = (x - floor(x / per) * per) * 1e12
echo \"div_fall = \$&x\"
echo \"fit deck done\"
quit 0"
}

# What the line and its converters put on vctrl, vbp and the supply beyond
# their replica bias: the whole line with its input held low and ten
# converters on its taps, against delay_line_replica alone, at the middle fit
# point. The capacitances are the differences of the admittances at 100 MHz
# (vctrl driven, a current into vbp), the current the difference at the
# operating point.
load_fit_deck() {
    local copy i vctrl_ac
    echo "Colvane settling fit: loads of the line, transistor, at $SIGNOFF_CORNER"
    echo ".include \"$header\""
    echo ".include \"$netlist\""
    echo ".include \"$work/replica.spice\""
    for copy in line_ctrl line_bias replica_ctrl replica_bias; do
        vctrl_ac=0
        [[ $copy == *_ctrl ]] && vctrl_ac=1
        echo "vdd_$copy vdd_$copy 0 {vdd}"
        echo "vctrl_$copy vctrl_$copy 0 dc ${fit_vctrl[1]} ac $vctrl_ac"
        [[ $copy == *_bias ]] && echo "iinject_$copy 0 vbp_$copy dc 0 ac 1"
        if [[ $copy == line_* ]]; then
            echo "xline_$copy 0 $(for i in 1 2 3 4 5 6 7 8 9 10; do printf "tp%d_%s " "$i" "$copy"; done)"
            echo "+ $(for i in 1 2 3 4 5 6 7 8 9 10; do printf "tn%d_%s " "$i" "$copy"; done)"
            echo "+ vctrl_$copy vbp_$copy vtop_$copy vdd_$copy 0 delay_line"
            for i in 1 2 3 4 5 6 7 8 9 10; do
                echo "xconv${i}_$copy tp${i}_$copy tn${i}_$copy out${i}_$copy lat${i}_$copy vbp_$copy vdd_$copy 0 tap_convert"
            done
        else
            echo "xreplica_$copy vctrl_$copy vbp_$copy vtop_$copy vdd_$copy 0 delay_line_replica"
        fi
    done
    control_block "op
let supply = i(vdd_replica_ctrl) - i(vdd_line_ctrl)
echo \"line_supply = \$&supply\"
let vbp_line = v(vbp_line_ctrl)
let vbp_replica = v(vbp_replica_ctrl)
echo \"vbp_line = \$&vbp_line\"
echo \"vbp_replica = \$&vbp_replica\"
if supply le 0
  echo \"error: the line draws no current\"
  quit 1
end
ac lin 1 100e6 100e6
let w = 2 * pi * 100e6
let c_line = abs(imag(i(vctrl_line_ctrl))) / w
let c_replica = abs(imag(i(vctrl_replica_ctrl))) / w
let line_vctrl_c = real(c_line - c_replica)
let y_line = 1 / v(vbp_line_bias)
let y_replica = 1 / v(vbp_replica_bias)
let line_vbp_c = real(imag(y_line - y_replica) / w)
echo \"line_vctrl_c = \$&line_vctrl_c\"
echo \"line_vbp_c = \$&line_vbp_c\"
if line_vctrl_c le 0 or line_vbp_c le 0
  echo \"error: a load of the line is not positive\"
  quit 1
end
echo \"fit deck done\"
quit 0"
}

# Runs fit deck $1 in the run folder; any error stops the bench.
fit_run() {
    local name=$1 status=0 TIMEFORMAT='%R %U %S'
    { time (cd "$work" && ngspice -b "$name.sp" > "$name.log" 2>&1) || status=$?; } 2> "$work/$name.time"
    [ "$status" = 0 ] || settling_fail "ngspice failed on $name, see $work/$name.log"
    if grep -Eq "^(Error|ERROR|error)|Timestep too small|not available|singular matrix|no such vector" "$work/$name.log"; then
        settling_fail "$name: $(grep -Em1 "^(Error|ERROR|error)|Timestep too small|not available|singular matrix|no such vector" "$work/$name.log")"
    fi
    grep -q "^fit deck done" "$work/$name.log" || settling_fail "$name did not finish, see $work/$name.log"
    awk -v deck="$name" '{ printf "settling: deck %s, %.1f s wall, %.1f s cpu\n", deck, $1, $2 + $3 }' "$work/$name.time"
}

# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------
# A value from the corner's parameter file
param_of() {
    awk -v want="$1" '$1 == want && $2 == "=" { found = 1; print $3; exit } END { if (!found) exit 1 }' "$params" ||
        settling_fail "$params holds no $1"
}

# The cell's delay against vctrl at the run's frequency and t_slow there, as
# the model takes them (model/params.cpp): the 250 and 500 MHz tables mixed
# by frequency, the 500 MHz table below its last point scaled from the 250
# MHz one, t_slow linear through its three frequencies. Writes line_table
# (vctrl in V and delay in s, vctrl rising) and line_t_slow.
line_table_of() {
    awk -v f="$(awk -v p="$period" 'BEGIN { print 1e-6 / p }')" '
        $2 == "=" { value[$1] = $3 }
        END {
            n = value["cell_points"]; m = value["cell_points_500"]
            if (n < 2 || m < 1) exit 1
            share = (f - 250) / 250; if (share < 0) share = 0; if (share > 1) share = 1
            low = m - 1
            for (i = 0; i < n; i++) {
                d = value["cell_delay_ps_" i]
                d500 = (i < m) ? value["cell_delay_500_ps_" i] : d * value["cell_delay_500_ps_" low] / value["cell_delay_ps_" low]
                v[i] = value["cell_vctrl_mv_" i]; mixed[i] = (1 - share) * d + share * d500
            }
            for (i = n - 1; i >= 0; i--) printf "%.6f %.6e\n", v[i] / 1000, mixed[i] * 1e-12
            if (f <= 375) slow = value["t_slow_250_ps"] + (value["t_slow_375_ps"] - value["t_slow_250_ps"]) * (f - 250) / 125
            else slow = value["t_slow_375_ps"] + (value["t_slow_500_ps"] - value["t_slow_375_ps"]) * (f - 375) / 125
            printf "t_slow %.6e\n", (slow < 0 ? 0 : slow) * 1e-12
        }' "$params" > "$work/line_table.txt" || settling_fail "no cell table in $params"
    line_t_slow=$(awk '$1 == "t_slow" { print $2 }' "$work/line_table.txt")
    line_table=$(awk '$1 != "t_slow"' "$work/line_table.txt")
}

# Table delay in s at vctrl $1 (V), linear between points
table_delay() {
    awk -v x="$1" '{ v[n + 0] = $1; d[n + 0] = $2; n++ }
        END {
            if (x <= v[0]) { print d[0]; exit }
            for (i = 1; i < n; i++) if (x <= v[i]) { printf "%.6e\n", d[i - 1] + (d[i] - d[i - 1]) * (x - v[i - 1]) / (v[i] - v[i - 1]); exit }
            print d[n - 1] }' <<< "$line_table"
}

# A figure of fit deck $1, "name = value"
fit_value() {
    awk -v want="$2" '$1 == want && $2 == "=" { found = 1; print $3; exit } END { if (!found) exit 1 }' \
        "$work/$1.log" || settling_fail "$1 printed no $2"
}

# Writes behavioural_fit.sp from the current fit values.
write_fit() {
    local k pairs i
    {
        echo "* Fitted values of benches/loop/behavioural.sp at $SIGNOFF_CORNER, $(awk -v p="$period" 'BEGIN { print 1e-6 / p }') MHz"
        echo "* Generated by benches/loop/settling.sh from $params and its own fit decks; do not edit."
        echo ".param beh_width = $behavioural_width"
        echo ".param beh_drive = $behavioural_drive"
        echo ".param beh_shape = $fit_shape"
        echo ".param line_fixed = $fit_fixed"
        echo ".param line_fixed_gain = $fit_fixed_gain"
        echo ".param line_t_slow = $line_t_slow"
        echo ".param line_vctrl_c = $fit_vctrl_c"
        echo ".param line_vbp_c = $fit_vbp_c"
        echo ".param line_supply = $fit_supply"
        echo ".param line_lag = $(awk -v x="$(param_of line_lag_ps)" 'BEGIN { printf "%.6e", x * 1e-12 }')"
        echo ".param line_instant = $(param_of line_instant_fraction)"
        echo ".param line_v_low = $(head -n 1 <<< "$line_table" | awk '{ print $1 }')"
        # the model's table holds its end value above vtop
        pairs=$(awk '{ printf ", %s, %s", $1, $2; last_v = $1; last_d = $2 } END { printf ", %.6f, %s", last_v + 1, last_d }' <<< "$line_table")
        echo ".func line_delay(x) {pwl(x${pairs})}"
        for i in out_rise out_fall lat_rise lat_fall; do
            pairs=$(for ((k = 0; k < ${#fit_vctrl[@]}; k++)); do
                eval "echo \${fit_vbp[k]} \${fit_${i}[k]}"
            done | sort -g | awk '{ v[n + 0] = $1; d[n + 0] = $2; n++ }
                END { printf ", %.6f, %.6e", v[0] - 1, d[0] * 1e-12
                      for (i = 0; i < n; i++) printf ", %.6f, %.6e", v[i], d[i] * 1e-12
                      printf ", %.6f, %.6e", v[n - 1] + 1, d[n - 1] * 1e-12 }')
            echo ".func conv_$i(x) {pwl(x${pairs})}"
        done
        echo ".param conv_out_r = $converter_out_ohm"
        echo ".param conv_lat_r = $converter_lat_ohm"
        echo ".param div_input_c = $divider_input_farad"
        echo ".param div_threshold = $threshold"
        echo ".param div_high_v = $SIGNOFF_VDD"
        echo ".param div_edge = $divider_edge"
        echo ".param div_r = $divider_ohm"
        echo ".param div_rise = $(awk -v x="$fit_div_rise" 'BEGIN { printf "%.6e", x * 1e-12 }')"
        echo ".param div_fall = $(awk -v x="$fit_div_fall" 'BEGIN { printf "%.6e", x * 1e-12 }')"
    } > "$work/behavioural_fit.sp"
}

# Fits the behavioural blocks at this corner and frequency: the line to the
# characterisation's table, the converters and div8 to their transistors in
# the fit decks; then corrects the stages' shape and the fixed delays from a
# behavioural run of the same decks, and checks the result on a third.
settling_fit() {
    local k i top slow span t_in target error
    line_table_of
    t_in=$(awk -v x="$(param_of t_in_ps)" 'BEGIN { print x }')

    # vtop and two points towards the swing limit at this frequency
    top=$(awk -v x="$(param_of vtop_mv)" 'BEGIN { printf "%.4f", x / 1000 }')
    slow=$(awk -v s="$line_t_slow" '$2 <= s { v = $1; exit } END { print v }' <<< "$line_table")
    [ -n "$slow" ] || settling_fail "the table holds no delay within t_slow"
    span=$(awk -v t="$top" -v s="$slow" 'BEGIN { print (t - s) / 4 }')
    fit_vctrl=()
    for k in 0 1 2; do
        fit_vctrl+=("$(awk -v t="$top" -v s="$span" -v k="$k" 'BEGIN { printf "%.4f", t - k * s }')")
    done
    fit_slowest=$(table_delay "${fit_vctrl[2]}")

    # transistors
    load_fit_deck > "$work/fit_load_transistor.sp"
    line_fit_deck transistor > "$work/fit_line_transistor.sp"
    divider_fit_deck transistor > "$work/fit_divider_transistor.sp"
    fit_run fit_load_transistor
    fit_run fit_line_transistor
    fit_run fit_divider_transistor
    fit_vctrl_c=$(fit_value fit_load_transistor line_vctrl_c)
    fit_vbp_c=$(fit_value fit_load_transistor line_vbp_c)
    fit_supply=$(fit_value fit_load_transistor line_supply)
    awk -v a="$fit_vctrl_c" -v b="$fit_vbp_c" -v c="$fit_supply" -v v="${fit_vctrl[1]}" \
        -v r="$(fit_value fit_load_transistor vbp_replica)" -v l="$(fit_value fit_load_transistor vbp_line)" \
        'BEGIN { printf "settling fit: at vctrl %.1f mV the line and converters add %.1f fF on vctrl, %.1f fF on vbp and %.3f mA; vbp %.1f mV with them, %.1f mV without\n", v * 1000, a * 1e15, b * 1e15, c * 1e3, l * 1000, r * 1000 }'
    fit_vbp=() fit_out_rise=() fit_out_fall=() fit_lat_rise=() fit_lat_fall=()
    target_out_rise=() target_out_fall=() target_lat_rise=() target_lat_fall=()
    for ((k = 0; k < 3; k++)); do
        fit_vbp+=("$(fit_value fit_line_transistor "point_${k}_vbp")")
        for i in out_rise out_fall lat_rise lat_fall; do
            eval "target_$i+=(\"\$(fit_value fit_line_transistor point_${k}_$i)\")"
        done
    done
    target_div_rise=$(fit_value fit_divider_transistor div_rise)
    target_div_fall=$(fit_value fit_divider_transistor div_fall)

    # first pass with the transistors' figures, then one correction
    fit_shape=$behavioural_shape
    fit_fixed_gain=0
    fit_fixed=$(awk -v t="$t_in" -v r="$(fit_value fit_line_transistor point_0_ref)" 'BEGIN { printf "%.6e", (t - r) * 1e-12 }')
    for i in out_rise out_fall lat_rise lat_fall; do
        eval "fit_$i=(\"\${target_$i[@]}\")"
    done
    fit_div_rise=$target_div_rise
    fit_div_fall=$target_div_fall
    write_fit
    settling_check fit_line_first fit_divider_first > /dev/null
    settling_correct fit_line_first fit_divider_first
    write_fit
    settling_check fit_line_second fit_divider_second > /dev/null
    settling_correct fit_line_second fit_divider_second
    write_fit
    settling_check fit_line_check fit_divider_check
    awk '{ wall += $1; cpu += $2 + $3 } END { printf "settling: fit decks, %.1f s wall, %.1f s cpu\n", wall, cpu }' "$work"/fit_*.time
}

# Runs the behavioural fit decks as $1 and $2 and prints their errors against
# the table (taps, from ref_in: t_in + k cells) and the transistors.
settling_check() {
    local line=$1 divider=$2 k j x
    line_fit_deck behavioural > "$work/$line.sp"
    divider_fit_deck behavioural > "$work/$divider.sp"
    fit_run "$line"
    fit_run "$divider"
    for ((k = 0; k < 3; k++)); do
        x=$(table_delay "${fit_vctrl[k]}")
        for j in 1 2 3 4 5 6 7 8 9 10; do
            awk -v v="${fit_vctrl[k]}" -v j="$j" -v t="$(fit_value "$line" "point_${k}_tap_$j")" \
                -v want="$(awk -v a="$(param_of t_in_ps)" -v d="$x" -v j="$j" 'BEGIN { print a + j * d * 1e12 }')" \
                'BEGIN { printf "settling fit: vctrl %.1f mV, tap %d, %.1f ps against %.1f ps in the table, error %.2f ps\n", v * 1000, j, t, want, t - want }'
        done
        for i in out_rise out_fall lat_rise lat_fall; do
            eval "x=\${target_$i[k]}"
            awk -v v="${fit_vctrl[k]}" -v name="$i" -v t="$(fit_value "$line" "point_${k}_$i")" -v want="$x" \
                'BEGIN { printf "settling fit: vctrl %.1f mV, converter %s, %.1f ps against %.1f ps on transistors, error %.2f ps\n", v * 1000, name, t, want, t - want }'
        done
        awk -v v="${fit_vctrl[k]}" -v t="$(fit_value "$line" "point_${k}_ref")" -v want="$(fit_value fit_line_transistor "point_${k}_ref")" \
            'BEGIN { printf "settling fit: vctrl %.1f mV, ref_in to ref, %.1f ps against %.1f ps on transistors, error %.2f ps\n", v * 1000, t, want, t - want }'
    done
    awk -v t="$(fit_value "$divider" div_rise)" -v want="$target_div_rise" \
        'BEGIN { printf "settling fit: div8 rise %.1f ps against %.1f ps on transistors, error %.2f ps\n", t, want, t - want }'
    awk -v t="$(fit_value "$divider" div_fall)" -v want="$target_div_fall" \
        'BEGIN { printf "settling fit: div8 fall %.1f ps against %.1f ps on transistors, error %.2f ps\n", t, want, t - want }'
}

# One correction from the behavioural decks $1 and $2. The stages' shape
# factor scales every ramp alike, so the cells fix it first; the fixed part,
# converters and divider then take their remaining offsets.
settling_correct() {
    local line=$1 divider=$2 k i ratio=0 old_shape fixed measured cells internal target last_internal last_measured
    old_shape=$fit_shape
    for ((k = 0; k < 3; k++)); do
        cells=$(awk -v a="$(fit_value "$line" "point_${k}_tap_2")" -v b="$(fit_value "$line" "point_${k}_tap_10")" 'BEGIN { print (b - a) / 8 }')
        ratio=$(awk -v r="$ratio" -v c="$cells" -v d="$(table_delay "${fit_vctrl[k]}")" 'BEGIN { print r + c / (d * 1e12) / 3 }')
    done
    fit_shape=$(awk -v s="$old_shape" -v r="$ratio" 'BEGIN { printf "%.6f", s * r }')

    # tap 1 less its cell against t_in, as a line over the cell delay
    fixed=$(for ((k = 0; k < 3; k++)); do
        awk -v a="$(fit_value "$line" "point_${k}_tap_2")" -v b="$(fit_value "$line" "point_${k}_tap_10")" \
            -v t1="$(fit_value "$line" "point_${k}_tap_1")" -v t="$(param_of t_in_ps)" -v d="$(table_delay "${fit_vctrl[k]}")" \
            'BEGIN { c = (b - a) / 8; print d * 1e12, t1 - c - t }'
    done | awk '{ x[n + 0] = $1; y[n + 0] = $2; n++; sx += $1; sy += $2 }
        END { mx = sx / n; my = sy / n
              for (i = 0; i < n; i++) { sxy += (x[i] - mx) * (y[i] - my); sxx += (x[i] - mx) ^ 2 }
              b = sxy / sxx; print my - b * mx, b }')
    fit_fixed=$(awk -v f="$fit_fixed" -v r="$ratio" -v a="${fixed% *}" 'BEGIN { printf "%.6e", f * r - a * 1e-12 }')
    fit_fixed_gain=$(awk -v g="$fit_fixed_gain" -v r="$ratio" -v b="${fixed#* }" 'BEGIN { printf "%.6f", g * r - b }')

    # A converter's stage starts from a tap's slope and not its own, so its
    # delay moves by more than its internal delay; after the first pass the
    # step is a secant through the last two passes.
    for i in out_rise out_fall lat_rise lat_fall; do
        for ((k = 0; k < 3; k++)); do
            measured=$(fit_value "$line" "point_${k}_$i")
            eval "internal=\${fit_$i[k]} target=\${target_$i[k]} last_internal=\${last_$i[k]:-} last_measured=\${last_measured_$i[k]:-}"
            eval "last_$i[k]=$internal last_measured_$i[k]=$measured"
            eval "fit_$i[k]=\$(awk -v f=\"$internal\" -v m=\"$measured\" -v t=\"$target\" -v lf=\"$last_internal\" -v lm=\"$last_measured\" -v r=\"$ratio\" '
                BEGIN { slope = (lf != \"\" && f != lf) ? (m - lm) / (f - lf) : r
                        if (slope < 0.5 || slope > 2) slope = r
                        printf \"%.3f\", f + (t - m) / slope }')"
        done
    done
    fit_div_rise=$(awk -v f="$fit_div_rise" -v m="$(fit_value "$divider" div_rise)" -v t="$target_div_rise" 'BEGIN { printf "%.3f", f + t - m }')
    fit_div_fall=$(awk -v f="$fit_div_fall" -v m="$(fit_value "$divider" div_fall)" -v t="$target_div_fall" 'BEGIN { printf "%.3f", f + t - m }')
}

# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------
# Crossings of vector $1 in the run's data, direction $2, from $3 to stop, in
# seconds; nothing when there are none.
crossings_after() {
    edges_or_none "$work/settling.txt" "$1" "$2" "$3"
}

seconds_after() {
    awk -v t="$1" -v d="$2" 'BEGIN { printf "%.6e", t + d }'
}

# ----------------------------------------------------------------------------
# Settling run
# ----------------------------------------------------------------------------
# The fit, which needs only the corner's parameters, runs beside DETECT and
# VERIFY on transistors; the run itself then starts from their tap and code.
settling_fit_run() {
    local started=$SECONDS
    local -a fit_vctrl fit_vbp fit_out_rise fit_out_fall fit_lat_rise fit_lat_fall
    local -a target_out_rise target_out_fall target_lat_rise target_lat_fall
    local fit_slowest fit_shape fit_fixed fit_div_rise fit_div_fall target_div_rise target_div_fall
    local fit_vctrl_c fit_vbp_c fit_supply fit_fixed_gain
    local -a last_out_rise last_out_fall last_lat_rise last_lat_fall
    local -a last_measured_out_rise last_measured_out_fall last_measured_lat_rise last_measured_lat_fall
    local line_t_slow line_table
    work=$(realpath -m "$work/settling")
    mkdir -p "$work"
    [ -s "$params" ] || settling_fail "no parameter file at $params"
    [ -x "$measure" ] || settling_fail "$measure is missing; run make first"

    # behavioural blocks at this corner
    settling_netlist
    settling_fit
    settling_macro
    echo "settling: $((SECONDS - started)) s wall for the fit"
}

# From reset, the logic enters RELEASE through release_entry (ENTRY 1) on
# the tap and code that DETECT and VERIFY chose on transistors ($tap and
# $code), with vctrl where its SETUP cycles leave it (vtop), and runs soft
# mode and the handover to a declared lock, and settle_periods beyond it.
# The run stops that long after locked rises, or at cap_periods when lock
# never comes. DETECT and VERIFY themselves run on transistors in the try
# runs, and whole in the main job (bench acquisition).
settling_run() {
    local first_edge=${first_edge:-2e-9} edge=${edge:-100e-12} lead=${lead:-25e-12}
    local logic_delay=${logic_delay:-400p} input_delay=${input_delay:-1p} max_step=${max_step:-10p}
    local threshold=${threshold:-$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')}
    local vvp=colvane_loop_cosim.vvp step_at="" step_size=0 stop cap settle netlist
    local settle_periods=20 cap_periods=200 soft_window=20e-9 started=$SECONDS
    local waves i
    local release declared lock_falls locked_end held tap_chosen code_chosen down_start up_start
    local handover soft from to figures excursion error_max spread soft_error
    work=$(realpath -m "$work/settling")
    [ -s "$work/behavioural_fit.sp" ] || settling_fail "no fit at $work/behavioural_fit.sp"
    [ -x "$measure" ] || settling_fail "$measure is missing; run make first"
    command -v iverilog > /dev/null || settling_fail "iverilog is not installed"
    netlist=$work/netlist.spice
    build_logic "$tap" "$code" 1

    cap=$(awk -v t="$first_edge" -v p="$period" -v n="$cap_periods" 'BEGIN { printf "%.6e", t + n * p }')
    settle=$(awk -v p="$period" -v n="$settle_periods" 'BEGIN { printf "%.6e", n * p }')
    stop=$cap
    waves="v(ref_in) v(spine_fb) v(xdut.up) v(xdut.dn) v(xdut.vctrl) v(soft) v(locked) v(startb) v(startb_source)"
    {
        deck_head "Colvane settling run at $SIGNOFF_CORNER" "$work/colvane_settling.sp" network
        echo ".include \"$work/replica.spice\""
        echo ".include \"$work/behavioural_fit.sp\""
        echo ".include \"$root/benches/loop/behavioural.sp\""
        logic_bridges
        for i in setupb startb soft arm sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 cap2 cap1 cap0; do
            echo "r$i ${i}_source $i 100"
        done
        # time in ns, for the stop after lock
        echo "vtimer timer 0 pwl(0 0 1 1e9)"
        control_block "save $waves v(timer)
stop when v(locked) > $threshold
tran 5p $cap 0 $max_step
let n = length(time)
let t_now = time[n - 1]
if t_now lt $cap * 0.9999
  delete all
  let t_end = (t_now + $settle) * 1e9
  stop when v(timer) > \$&t_end
  resume
end
let n = length(time)
let run_end = time[n - 1]
let locked_end = v(locked)[n - 1]
echo \"run_end = \$&run_end\"
echo \"locked_end = \$&locked_end\"
rusage all
set numdgt=12
set wr_singlescale
set wr_vecnames
wrdata $work/settling.txt $waves"
    } > "$work/settling.sp"
    run_deck settling
    grep -q "^cosim: .*presets written (tap $tap, code $code, release_entry)" "$work/settling.log" ||
        settling_fail "the logic did not enter RELEASE on tap $tap, code $code"
    grep "^cosim: " "$work/settling.log" | sed 's/^/settling: /'
    awk '/^(Transient timepoints|Transient analysis time|Total analysis time|Total elapsed time)/ { print "settling: " $0 }' \
        "$work/settling.log"
    stop=$(value_of settling run_end)
    locked_end=$(awk -v x="$(value_of settling locked_end)" -v t="$threshold" 'BEGIN { print (x > t) ? 1 : 0 }')

    # release, lock and the logic's choice
    release=$(crossings_after "v(startb)" rise 0 | head -n 1)
    [ -n "$release" ] || settling_fail "the logic never released the loop"
    declared=$(crossings_after "v(locked)" rise "$release" | head -n 1)
    if [ -z "$declared" ]; then
        echo "locked_settling = 0"
        settling_fail "the logic declared no lock by $stop s"
    fi
    release=$(crossings_after "v(startb)" rise 0 | awk -v d="$declared" '$1 < d { t = $1 } END { print t }')
    lock_falls=$(crossings_after "v(locked)" fall "$declared")
    held=$(grep -Em1 "^cosim: [0-9.]+ ns: state LOCKED " "$work/settling.log") ||
        settling_fail "the logic's trace holds no LOCKED state"
    tap_chosen=$(sed -E 's/.* tap ([0-9]+) code ([0-9]+) .*/\1/' <<< "$held")
    code_chosen=$(sed -E 's/.* tap ([0-9]+) code ([0-9]+) .*/\2/' <<< "$held")

    # first pump pulse after the release
    down_start=$(crossings_after "v(xdut.dn)" rise "$release" | head -n 1)
    [ -n "$down_start" ] || settling_fail "no DOWN pulse after the release"
    up_start=$(crossings_after "v(xdut.up)" rise "$release" | head -n 1)
    [ -n "$up_start" ] || up_start=$stop

    # Latency from a copy anchored after the release, since the mux's tap
    # changes in SETUP and VERIFY drop or repeat spine edges.
    latency_copy settling "$work/settling.txt"
    handover=$(crossings_after "v(soft)" fall "$release" | head -n 1)
    [ -n "$handover" ] || settling_fail "lock was declared but soft never fell"
    soft=$(latency_of settling "$(seconds_after "$handover" "-$soft_window")" "$handover")
    from=$(latency_of settling "$handover" "$stop")
    to=$(latency_of settling "$declared" "$stop")
    figures=$(latency_of settling "$(seconds_after "$stop" "$(awk -v p="$period" 'BEGIN { print -8.5 * p }')")" \
        "$(seconds_after "$stop" "-$period")")

    # each figure read on its own line, so that a missing one stops the bench
    excursion=$(field "$from" largest_error_ps)
    error_max=$(field "$to" largest_error_ps)
    spread=$(field "$figures" dj_pp_ps)
    soft_error=$(field "$soft" static_phase_error_ps)
    echo "locked_settling = $([ -z "$lock_falls" ] && [ "$locked_end" = 1 ] && echo 1 || echo 0)"
    echo "lock_declared_ns = $(awk -v d="$declared" -v r="$release" 'BEGIN { printf "%.1f", (d - r) * 1e9 }')"
    echo "first_pulse_down = $(awk -v d="$down_start" -v u="$up_start" 'BEGIN { print (d < u) ? 1 : 0 }')"
    echo "handover_excursion_ps = $excursion"
    echo "lock_error_max_ps = $(awk -v x="$error_max" 'BEGIN { printf "%.2f", (x < 0) ? -x : x }')"
    echo "settled = $(awk -v x="$spread" 'BEGIN { print (x <= 4) ? 1 : 0 }')"
    echo "settling_tap = $tap_chosen"
    echo "settling_code = $code_chosen"
    echo "soft_error_ps = $soft_error"
    echo "settling: $((SECONDS - started)) s wall from the fit to the figures"
}
