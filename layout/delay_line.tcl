# ============================================================================
# delay_line.tcl   Magic layout of the ten-cell delay line
# ============================================================================

# ----------------------------------------------------------------------------
# Delay cell sizes (circuits/delay_cell.sp)
# ----------------------------------------------------------------------------
set tail_w      60
set tail_l      0.3
set tail_nf     10
set pair_w      8
set pair_l      0.15
set pair_nf     1
set load_w      0.42
set load_l      0.4

# ----------------------------------------------------------------------------
# Line input sizes (circuits/line_input.sp)
# ----------------------------------------------------------------------------
# one column a stage: nfet w, pfet w, drain, nfet gate, pfet gate, source
set input_l 0.15
set input_columns {
    tg  1.5   3    in    vdd   vss   pass
    i1  2.5   5    mid   in    in    rail
    i2  4.5   8    outp  mid   mid   rail
    k2  0.42  0.84 outp  outn  outn  rail
    k1  0.42  0.84 outn  outp  outp  rail
    i3  4     8    outn  pass  pass  rail
}
set input_tracks {vdd in mid pass outp outn vss}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir
foreach old [glob -nocomplain $out_dir/*.mag] { file delete $old }
cd $out_dir

snap internal
set grid 200.0

# ----------------------------------------------------------------------------
# Paint helpers, all in um
# ----------------------------------------------------------------------------
proc iu {v} { return [expr {int(round($v * $::grid))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [iu [expr {min($x1,$x2)}]] [iu [expr {min($y1,$y2)}]] \
               [iu [expr {max($x1,$x2)}]] [iu [expr {max($y1,$y2)}]]
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# contact stacks with their metal pads
proc mcon {x y} {
    rect locali [expr {$x - 0.2}] [expr {$y - 0.085}] [expr {$x + 0.2}] [expr {$y + 0.085}]
    square metal1 $x $y 0.29
    square mcon $x $y 0.17
}
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.26
}
proc via2 {x y} {
    square metal2 $x $y 0.40
    square metal3 $x $y 0.50
    square via2 $x $y 0.28
}
proc via3 {x y} {
    square metal3 $x $y 0.50
    square metal4 $x $y 0.50
    square via3 $x $y 0.32
}

proc label_on {name layer x y} {
    square $layer $x $y 0.3
    box values [iu $x] [iu $y] [iu $x] [iu $y]
    label $name c $layer
    port make
}

# ----------------------------------------------------------------------------
# Kit devices
# ----------------------------------------------------------------------------
# Every device is its own subcell, drawn once by the kit generator at the
# origin. Its geometry is read back from the drawing: column centres,
# contact rows, gate pads and the guard ring box. Measuring loads the
# device cell, so a parent measures its devices before it loads itself.
array set geometry {}

proc device_cell {kind params} {
    set name $kind
    foreach {key value} $params { append name _$key[string map {. p} $value] }
    return $name
}

proc measure {kind params} {
    set name [device_cell $kind $params]
    if {[info exists ::geometry($name)]} { return $::geometry($name) }
    load $name -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__${kind}_draw [dict merge [sky130::sky130_fd_pr__${kind}_defaults] $params]
    set result {}
    foreach {key layer} {diffc "ndiffc,pdiffc" pad polycont ring locali metal metal1} {
        box values -100000 -100000 100000 100000
        select area $layer
        set b [select bbox]
        select clear
        dict set result $key [list [expr {[lindex $b 0] / $::grid}] [expr {[lindex $b 1] / $::grid}] \
                                  [expr {[lindex $b 2] / $::grid}] [expr {[lindex $b 3] / $::grid}]]
    }
    save $name
    set nf [dict get $params nf]
    set d [dict get $result diffc]
    set pitch [expr {([lindex $d 2] - [lindex $d 0] - 0.17) / $nf}]
    set columns {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend columns [expr {[lindex $d 0] + 0.085 + $i * $pitch}]
    }
    dict set result pitch $pitch
    dict set result columns $columns
    dict set result name $name
    set ::geometry($name) $result
    return $result
}

# Place a device centred at (x, y) and return its geometry moved there
proc mos {kind params x y} {
    set g [measure $kind $params]
    box values [iu $x] [iu $y] [iu $x] [iu $y]
    getcell [dict get $g name] child 0 0
    set moved {}
    foreach key {diffc pad ring metal} {
        set b [dict get $g $key]
        dict set moved $key [list [expr {[lindex $b 0] + $x}] [expr {[lindex $b 1] + $y}] \
                                 [expr {[lindex $b 2] + $x}] [expr {[lindex $b 3] + $y}]]
    }
    set columns {}
    foreach c [dict get $g columns] { lappend columns [expr {$c + $x}] }
    dict set moved columns $columns
    dict set moved pitch [dict get $g pitch]
    return $moved
}

proc column {g i} { return [lindex [dict get $g columns] $i] }
proc edge {g name i} { return [lindex [dict get $g $name] $i] }

# ----------------------------------------------------------------------------
# Delay cell
# ----------------------------------------------------------------------------
# Rows of the cell from the bottom: vctrl between vss shields under a
# metal3 ground plane, control loads, diode loads, four crossover tracks,
# the input pair, the tail, vdd, and vbp between vss shields.
proc draw_delay_cell {} {
    global tail_w tail_l tail_nf pair_w pair_l pair_nf load_w load_l cell

    # The wiring takes the pair as one finger a side, and a tail whose
    # fingers all have their gate contact on top, which the kit generator
    # alternates below 0.26 um of length.
    if {$pair_nf != 1} { error "the pair is wired as one finger a side" }
    if {$tail_l < 0.26 && $tail_nf > 1} { error "tail gates below 0.26 um alternate their contacts" }

    set tail_p [list w [expr {double($tail_w) / $tail_nf}] l $tail_l nf $tail_nf topc 1 botc 0]
    set pair_p [list w [expr {double($pair_w) / $pair_nf}] l $pair_l nf $pair_nf topc 0 botc 1]
    set diode_p [list w $load_w l $load_l nf 1 topc 1 botc 0]
    set ctrl_p [list w $load_w l $load_l nf 1 topc 0 botc 1]

    set tail_g  [measure pfet_01v8 $tail_p]
    set pair_g  [measure pfet_01v8 $pair_p]
    set diode_g [measure nfet_01v8 $diode_p]
    set ctrl_g  [measure nfet_01v8 $ctrl_p]

    # widths and pitch
    set tail_ring [expr {[edge $tail_g ring 2] - [edge $tail_g ring 0]}]
    set pair_half [edge $pair_g ring 2]
    set load_half [edge $diode_g ring 2]
    set width [expr {max($tail_ring + 0.3, 4 * $pair_half + 1.0, 4 * $load_half + 2.6)}]
    set xc [expr {$width / 2.0}]

    # columns: loads a ring apart, pair drains over load drains
    set x_load [expr {$xc - $load_half - 0.15}]
    set x_load_drain [expr {$x_load + [lindex [dict get $diode_g columns] 1]}]
    set x_pair [expr {$x_load_drain - [lindex [dict get $pair_g columns] 1]}]
    if {$x_pair + $pair_half > $xc - 0.149} { error "pair rings overlap" }

    # rows
    set y_s1     0.40
    set y_vctrl  1.20
    set ctrl_y   [expr {2.30 - [edge $ctrl_g ring 1]}]
    set y_vss_lo 1.80
    set y_vss_hi [expr {$ctrl_y + [edge $ctrl_g ring 1] + 0.27}]
    set diode_y  [expr {$ctrl_y + [edge $ctrl_g ring 3] + 0.30 - [edge $diode_g ring 1]}]
    set track0   [expr {$diode_y + [edge $diode_g ring 3] + 0.50}]
    # outp runs further than outn, so its rows sit higher by the difference
    set pitch    [expr {max(0.70, ($width - $x_pair - $x_load_drain) / 2.0)}]
    set pair_y   [expr {$track0 + 3 * $pitch + 0.50 - [edge $pair_g ring 1]}]
    set tail_y   [expr {$pair_y + [edge $pair_g ring 3] + 0.30 - [edge $tail_g ring 1]}]
    set ring_top [expr {$tail_y + [edge $tail_g ring 3]}]
    set y_vdd    [expr {$ring_top + 0.10}]
    set y_s2     [expr {$y_vdd + 1.05}]
    set y_vbp    [expr {$y_s2 + 0.75}]
    set y_s3     [expr {$y_vbp + 0.75}]
    set height   [expr {$y_s3 + 0.40}]

    load delay_cell -silent
    select top cell

    # devices
    set left  [list $x_pair [expr {$width - $x_pair}]]
    set loads [list $x_load [expr {$width - $x_load}]]
    set tail  [mos pfet_01v8 $tail_p $xc $tail_y]
    set pairs {}
    set diodes {}
    set ctrls {}
    foreach x $left { lappend pairs [mos pfet_01v8 $pair_p $x $pair_y] }
    foreach x $loads {
        lappend diodes [mos nfet_01v8 $diode_p $x $diode_y]
        lappend ctrls  [mos nfet_01v8 $ctrl_p $x $ctrl_y]
    }

    # buses
    hwire metal2 0 $width $y_s1 0.40
    hwire metal2 0 $width $y_vctrl 0.60
    rect  metal2 0 $y_vss_lo $width $y_vss_hi
    hwire metal2 0 $width [expr {$y_vdd + 0.25}] 0.70
    hwire metal2 0 $width $y_s2 0.40
    hwire metal2 0 $width $y_vbp 0.60
    hwire metal2 0 $width $y_s3 0.40

    # vctrl ground plane
    rect metal3 0 [expr {$y_s1 - 0.30}] $width $y_vss_hi
    foreach x [list 0.5 [expr {$width - 0.5}]] {
        via2 $x $y_s1
        via2 $x [expr {($y_vss_lo + $y_vss_hi) / 2.0}]
    }

    # tail: sources to vdd, drains to the tail node, gates to vbp
    set y_src [expr {$tail_y + double($tail_w) / $tail_nf / 4.0}]
    set y_drn [expr {$tail_y - double($tail_w) / $tail_nf / 4.0}]
    set first [lindex [dict get $tail columns] 0]
    set last  [lindex [dict get $tail columns] end]
    hwire metal2 $first $last $y_src 0.32
    hwire metal2 $first $last $y_drn 0.32
    set i 0
    foreach x [dict get $tail columns] {
        if {$i % 2 == 0} {
            via1 $x $y_src
            if {$i % 4 == 0} {
                via2 $x $y_src
                vwire metal3 $x $y_src [expr {$y_vdd + 0.25}] 0.30
                via2 $x [expr {$y_vdd + 0.25}]
            }
        } else {
            via1 $x $y_drn
        }
        incr i
    }
    set y_gate [expr {([edge $tail pad 1] + [edge $tail pad 3]) / 2.0}]
    set pitch_tail [dict get $tail pitch]
    hwire metal1 [expr {$first + $pitch_tail / 2.0 - 0.13}] [expr {$last - $pitch_tail / 2.0 + 0.13}] $y_gate 0.26
    set x_gate [expr {$first + $pitch_tail * (int($tail_nf / 2) + 0.5)}]
    vwire metal1 $x_gate $y_gate $y_vbp 0.26
    via1 $x_gate $y_vbp

    # tail ring to vdd
    set y_band [expr {[edge $tail ring 3] - 0.085}]
    foreach x [list [expr {$xc - 2.0}] [expr {$xc + 2.0}]] {
        mcon $x $y_band
        via1 $x $y_band
    }

    # input pair: sources up to the tail drains, drains down to the loads
    set side 0
    foreach p $pairs {
        set src [column $p [expr {$side == 0 ? 0 : 1}]]
        set drn [column $p [expr {$side == 0 ? 1 : 0}]]
        set y_top [expr {[edge $p diffc 3] - 0.30}]
        set y_bot [expr {[edge $p diffc 1] + 0.30}]
        via1 $src $y_top
        via2 $src $y_top
        vwire metal3 $src $y_top $y_drn 0.30
        via2 $src $y_drn
        hwire metal2 [expr {min($src, $first)}] [expr {max($src, $first)}] $y_drn 0.32
        via1 $drn $y_bot
        via2 $drn $y_bot
        set d [lindex $diodes $side]
        set c [lindex $ctrls $side]
        set y_dd [expr {([edge $d diffc 1] + [edge $d diffc 3]) / 2.0}]
        set y_cd [expr {([edge $c diffc 1] + [edge $c diffc 3]) / 2.0}]
        vwire metal3 $drn $y_bot $y_cd 0.30
        foreach y [list $y_dd $y_cd] {
            via2 $drn $y
            via1 $drn $y
        }

        # diode gate to drain
        set pad_y [expr {([edge $d pad 1] + [edge $d pad 3]) / 2.0}]
        set pad_x [expr {([edge $d pad 0] + [edge $d pad 2]) / 2.0}]
        rect metal1 [expr {min($pad_x, $drn) - 0.115}] [expr {$pad_y - 0.115}] \
                    [expr {max($pad_x, $drn) + 0.115}] [expr {$pad_y + 0.115}]
        vwire metal1 $drn $y_dd $pad_y 0.23

        # control gate to vctrl
        set cpad_y [expr {([edge $c pad 1] + [edge $c pad 3]) / 2.0}]
        set cpad_x [expr {([edge $c pad 0] + [edge $c pad 2]) / 2.0}]
        vwire metal1 $cpad_x $cpad_y $y_vctrl 0.26
        via1 $cpad_x $y_vctrl

        # load sources to the vss rail, outside the rings
        set x_out [expr {$side == 0 ? [edge $d ring 0] - 0.35 : [edge $d ring 2] + 0.35}]
        foreach dev [list $d $c] {
            set s [column $dev [expr {$side == 0 ? 0 : 1}]]
            set y [expr {([edge $dev diffc 1] + [edge $dev diffc 3]) / 2.0}]
            via1 $s $y
            hwire metal2 $s $x_out $y 0.32
        }
        vwire metal2 $x_out $y_vss_lo $y_dd 0.32

        # load rings to vss
        set y_cband [expr {[edge $c ring 1] + 0.085}]
        set x_tap [expr {$side == 0 ? $cpad_x - 0.6 : $cpad_x + 0.6}]
        mcon $x_tap $y_cband
        via1 $x_tap $y_cband
        rect locali [expr {$x_tap - 0.2}] [edge $c ring 3] [expr {$x_tap + 0.2}] [edge $d ring 1]

        # pair ring to the tail ring
        set x_bridge [expr {$side == 0 ? [edge $p ring 0] + 0.3 : [edge $p ring 2] - 0.3}]
        rect locali [expr {$x_bridge - 0.2}] [edge $p ring 3] [expr {$x_bridge + 0.2}] [edge $tail ring 1]
        incr side
    }

    # left and right rings joined across the middle
    foreach g [list [lindex $pairs 0] [lindex $diodes 0] [lindex $ctrls 0]] {
        set y [expr {([edge $g ring 1] + [edge $g ring 3]) / 2.0}]
        rect locali [edge $g ring 2] [expr {$y - 0.2}] [expr {$width - [edge $g ring 2]}] [expr {$y + 0.2}]
    }

    # abutment box
    box values 0 0 [iu $width] [iu $height]
    property FIXED_BBOX "0 0 [iu $width] [iu $height]"
    save delay_cell

    set cell [dict create width $width height $height ring_top $ring_top \
        vss_lo $y_vss_lo vss_hi $y_vss_hi pair_pad_y [expr {([edge [lindex $pairs 0] pad 1] + [edge [lindex $pairs 0] pad 3]) / 2.0}] \
        pair_pad_x [list [expr {([edge [lindex $pairs 0] pad 0] + [edge [lindex $pairs 0] pad 2]) / 2.0}] \
                         [expr {([edge [lindex $pairs 1] pad 0] + [edge [lindex $pairs 1] pad 2]) / 2.0}]] \
        drain_x [list $x_load_drain [expr {$width - $x_load_drain}]] \
        track0 $track0 pitch $pitch \
        y_s1 $y_s1 y_vctrl $y_vctrl y_vss [expr {($y_vss_lo + $y_vss_hi) / 2.0}] \
        y_vdd [expr {$y_vdd + 0.25}] y_s2 $y_s2 y_vbp $y_vbp y_s3 $y_s3]
    return $cell
}

# ----------------------------------------------------------------------------
# Line input
# ----------------------------------------------------------------------------
# The nfets sit under a channel of one track a net and the pfets over it.
# Both devices of a column share their drain net, so one metal3 riser
# serves them.
proc draw_line_input {cell} {
    global input_l input_columns input_tracks

    set column_pitch 3.5
    set track_pitch  0.6
    set vss_lo [dict get $cell vss_lo]
    set vss_hi [dict get $cell vss_hi]
    set y_vdd  [dict get $cell y_vdd]
    set n_bottom [expr {$vss_hi - 0.27}]
    set p_top    [dict get $cell ring_top]

    foreach {name wn wp drain gn gp source} $input_columns {
        measure nfet_01v8 [list w $wn l $input_l nf 1 topc 1 botc 0]
        measure pfet_01v8 [list w $wp l $input_l nf 1 topc 0 botc 1]
    }
    load line_input -silent
    select top cell

    # devices, nfet rings on the vss rail, pfet rings under vdd
    set n_top 0
    set columns {}
    set i 0
    foreach {name wn wp drain gn gp source} $input_columns {
        set x [expr {3.5 + $i * $column_pitch}]
        set np [list w $wn l $input_l nf 1 topc 1 botc 0]
        set pp [list w $wp l $input_l nf 1 topc 0 botc 1]
        set ng [measure nfet_01v8 $np]
        set pg [measure pfet_01v8 $pp]
        set n [mos nfet_01v8 $np $x [expr {$n_bottom - [edge $ng ring 1]}]]
        set p [mos pfet_01v8 $pp $x [expr {$p_top - [edge $pg ring 3]}]]
        set n_top [expr {max($n_top, [edge $n ring 3])}]
        lappend columns [list $x $n $p $drain $gn $gp $source]
        incr i
    }
    set width [expr {3.5 + ($i - 1) * $column_pitch + 2.0}]

    # channel
    set track0 [expr {$n_top + 0.6}]
    set y {}
    set k 0
    foreach net $input_tracks {
        dict set y $net [expr {$track0 + $k * $track_pitch}]
        hwire metal2 0.3 $width [dict get $y $net] 0.30
        incr k
    }
    set p_bottom [expr {[dict get $y vss] + 0.5}]
    foreach c $columns {
        if {[edge [lindex $c 2] ring 1] < $p_bottom} { error "line_input pfets overlap the channel" }
    }

    # rails
    rect metal2 0 $vss_lo $width $vss_hi
    hwire metal2 0 $width $y_vdd 0.70
    vwire metal3 0.5 [dict get $y vdd] $y_vdd 0.30
    via2 0.5 [dict get $y vdd]
    via2 0.5 $y_vdd
    vwire metal3 1.35 [dict get $y vss] [expr {($vss_lo + $vss_hi) / 2.0}] 0.30
    via2 1.35 [dict get $y vss]
    via2 1.35 [expr {($vss_lo + $vss_hi) / 2.0}]

    # one well over the pfet row
    set well_lo 1000
    foreach c $columns { set well_lo [expr {min($well_lo, [edge [lindex $c 2] ring 1])}] }
    rect nwell 0.3 [expr {$well_lo - 0.18}] [expr {$width - 0.3}] [expr {$p_top + 0.18}]

    foreach c $columns {
        lassign $c x n p drain gn gp source
        set yn [expr {([edge $n diffc 1] + [edge $n diffc 3]) / 2.0}]
        set yp [expr {([edge $p diffc 1] + [edge $p diffc 3]) / 2.0}]
        set xs [expr {$x - 1.2}]
        set xd [expr {$x + 1.2}]

        # drains
        foreach g [list $n $p] yy [list $yn $yp] {
            via1 [column $g 1] $yy
            hwire metal2 [column $g 1] $xd $yy 0.32
            via2 $xd $yy
        }
        vwire metal3 $xd $yn $yp 0.30
        via2 $xd [dict get $y $drain]

        # sources
        foreach g [list $n $p] yy [list $yn $yp] {
            via1 [column $g 0] $yy
            hwire metal2 [column $g 0] $xs $yy 0.32
        }
        if {$source eq "rail"} {
            vwire metal2 $xs [expr {($vss_lo + $vss_hi) / 2.0}] $yn 0.32
            vwire metal2 $xs $yp $y_vdd 0.32
        } else {
            via2 $xs $yn
            via2 $xs $yp
            vwire metal3 $xs $yn $yp 0.30
            via2 $xs [dict get $y $source]
        }

        # gates
        set yng [expr {([edge $n pad 1] + [edge $n pad 3]) / 2.0}]
        set ypg [expr {([edge $p pad 1] + [edge $p pad 3]) / 2.0}]
        if {$gn eq $gp} {
            vwire metal1 $x $yng $ypg 0.26
            via1 $x [dict get $y $gn]
        } else {
            vwire metal1 $x $yng [dict get $y $gn] 0.26
            via1 $x [dict get $y $gn]
            vwire metal1 $x $ypg [dict get $y $gp] 0.26
            via1 $x [dict get $y $gp]
        }

        # rings to the rails
        mcon $x [expr {[edge $n ring 1] + 0.085}]
        via1 $x [expr {[edge $n ring 1] + 0.085}]
        mcon $x [expr {[edge $p ring 3] - 0.085}]
        via1 $x [expr {[edge $p ring 3] - 0.085}]
    }

    box values 0 0 [iu $width] [iu [dict get $cell height]]
    property FIXED_BBOX "0 0 [iu $width] [iu [dict get $cell height]]"
    save line_input
    return [dict create width $width tracks $y]
}

# ----------------------------------------------------------------------------
# Replica bias
# ----------------------------------------------------------------------------
namespace eval replica_bias {

    # Half-cell copies, sized as the delay cell (um)
    variable tail_w    $::tail_w
    variable tail_l    $::tail_l
    variable tail_nf   $::tail_nf
    variable in_w      $::pair_w
    variable in_l      $::pair_l
    variable in_nf     $::pair_nf
    variable dio_w     $::load_w
    variable dio_l     $::load_l
    variable ctl_w     $::load_w
    variable ctl_l     $::load_l

    # Floorplan (um)
    variable gap           0.6
    variable row_x0        2.6
    variable n_row_height  8.5
    variable p_row_height  12.0
    variable track_pitch   0.6
    variable track_w       0.3
    variable rail_h        1.0
    variable bottom_y0     1.8

    # Resistor offsets, chosen so that their rises pass between the n row's stacks
    variable res_shift     {1.0 7.5 24.0}

    # Channel tracks, top to bottom
    variable tracks {vdd reptail vbp ampa ampb ampn bufa bufb bufn rep
                     vtop vctrl ampsrc bufsrc vref nbias vss}
    variable ports  {vctrl vbp vtop vdd vss}
}

# ----------------------------------------------------------------------------
# Painting helpers, all in um
# ----------------------------------------------------------------------------

proc replica_bias::grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc replica_bias::rect {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc replica_bias::centred {layer x y width height} {
    set x [grid $x]
    set y [grid $y]
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
                [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc replica_bias::mcon {x y} {
    centred mcon    $x $y 0.17 0.17
    centred metal1  $x $y 0.26 0.29
}

# The pads grow along the wire that meets them, which gives the one-sided
# enclosure that via1 and via2 need.
proc replica_bias::via1 {x y} {
    centred via1    $x $y 0.26 0.26
    centred metal1  $x $y 0.26 0.34
    centred metal2  $x $y 0.34 0.26
}

proc replica_bias::via2 {x y} {
    centred via2    $x $y 0.28 0.28
    centred metal2  $x $y 0.38 0.30
    centred metal3  $x $y 0.34 0.34
}

proc replica_bias::via3 {x y} {
    centred via3    $x $y 0.32 0.32
    centred metal3  $x $y 0.44 0.44
    centred metal4  $x $y 0.36 0.36
}

# Bounding box of one layer inside a box of the loaded cell
proc replica_bias::layer_bbox {layer x1 y1 x2 y2} {
    select clear
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    select area $layer
    set found [select bbox]
    select clear
    return $found
}

# ----------------------------------------------------------------------------
# Device cells from the kit's generators
# ----------------------------------------------------------------------------

# Draws one transistor in a cell of its own and returns its geometry,
# relative to the device's origin, as a dict.
proc replica_bias::transistor {name device w l nf} {
    if {$nf > 1 && $l < 0.26} {
        error "$name: below l = 0.26 the generator alternates gate contacts, keep nf at 1"
    }
    set finger_w [grid [expr {double($w) / $nf}]]
    set cell replica_bias_[string tolower $name]
    load $cell
    set parameters [dict merge [sky130::${device}_defaults] \
        [list w $finger_w l $l nf $nf topc 1 botc 0]]
    units default
    sky130::${device}_draw $parameters
    units microns

    select top cell
    set bbox [box values]
    if {[string match pfet* [string range $device 14 end]]} {
        set ring [layer_bbox nsubdiffcont -100 -100 100 100]
        set pmos 1
    } else {
        set ring [layer_bbox psubdiffcont -100 -100 100 100]
        set pmos 0
    }
    set gate [layer_bbox polycont -100 -100 100 100]
    set diffusion [layer_bbox [expr {$pmos ? "pdiff" : "ndiff"}] -100 -100 100 100]
    set strip_y [expr {([lindex $diffusion 1] + [lindex $diffusion 3]) / 2.0}]

    # Contact pitch as the generator computes it
    set half_gate [expr {$l / 2.0}]
    if {$nf > 1 && $half_gate < 0.0925} {set half_gate 0.0925}
    set half_pitch [expr {$half_gate + [dict get $sky130::ruleset gate_to_diffcont]}]

    return [dict create cell $cell bbox $bbox ring $ring gate $gate \
                w $finger_w nf $nf half_pitch $half_pitch pmos $pmos strip_y $strip_y]
}

proc replica_bias::resistor {name l} {
    set cell replica_bias_[string tolower $name]
    load $cell
    units default
    sky130::sky130_fd_pr__res_high_po_0p35_draw \
        [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] [list l $l]]
    units microns
    select top cell
    set bbox [box values]
    set ring [layer_bbox psubdiffcont -100 -100 100 100]
    set head [layer_bbox xpolycontact -5 0 5 100]
    set end [expr {([lindex $head 1] + [lindex $head 3]) / 2.0}]
    return [dict create cell $cell bbox $bbox ring $ring end $end]
}

proc replica_bias::capacitor {name w l} {
    set cell replica_bias_[string tolower $name]
    load $cell
    units default
    sky130::sky130_fd_pr__cap_mim_m3_1_draw \
        [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]
    units microns
    set plate [layer_bbox metal3 -100 -100 100 100]
    set top [layer_bbox mimcapcontact -100 -100 100 100]
    return [dict create cell $cell plate $plate top $top]
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

# Starts a rise on met3 from met1 at (x, y)
proc replica_bias::stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc replica_bias::draw {} {
    variable tail_w; variable tail_l; variable tail_nf
    variable in_w;   variable in_l;   variable in_nf
    variable dio_w;  variable dio_l
    variable ctl_w;  variable ctl_l
    variable gap; variable row_x0; variable n_row_height; variable p_row_height
    variable track_pitch; variable track_w; variable rail_h; variable bottom_y0
    variable tracks; variable ports; variable res_shift

    # Ports (um, cell 90.38 x 43.13): vctrl met2 (0, 22.73), vtop met2 (0, 23.33), vbp met2 (0, 28.13), vdd met1 (0, 42.13 to 43.13), vss met1 (0, 0 to 1)

    set saved_units [units]
    set saved_snap [snap]
    set saved_cell [cellname list window]
    snap internal
    units microns

    # Transistors, left to right: name, device, w, l, nf, drain, gate, source
    set n_row [list \
        Xrepctl  nfet_01v8      $ctl_w  $ctl_l  1         rep     vctrl  vss \
        Xrepdio  nfet_01v8      $dio_w  $dio_l  1         rep     rep    vss \
        Xamprep  nfet_01v8_lvt  4       0.5     1         ampa    rep    ampsrc \
        Xampref  nfet_01v8_lvt  4       0.5     1         ampb    vctrl  ampsrc \
        Xamptail nfet_01v8      3       1       1         ampsrc  nbias  vss \
        Xnbias   nfet_01v8      2       1       1         nbias   nbias  vss \
        Xkeep    nfet_01v8      0.42    4       1         vbp     nbias  vss \
        Xampdion nfet_01v8      2       0.5     1         ampn    ampn   vss \
        Xampdown nfet_01v8      2       0.5     1         vbp     ampn   vss \
        Xbuftail nfet_01v8      2       1       1         bufsrc  nbias  vss \
        Xbufref  nfet_01v8      4       0.5     1         bufa    vref   bufsrc \
        Xbuffb   nfet_01v8      4       0.5     1         bufb    vtop   bufsrc \
        Xbufdion nfet_01v8      2       2       1         bufn    bufn   vss \
        Xbufdown nfet_01v8      6       2       1         vtop    bufn   vss \
    ]
    set p_row [list \
        Xrepin   pfet_01v8      $in_w   $in_l   $in_nf    rep     vss    reptail \
        Xreptail pfet_01v8      $tail_w $tail_l $tail_nf  reptail vbp    vdd \
        Xampdioa pfet_01v8_lvt  4       0.5     1         ampa    ampa   vdd \
        Xampdiob pfet_01v8_lvt  4       0.5     1         ampb    ampb   vdd \
        Xampup   pfet_01v8_lvt  4       0.5     1         vbp     ampa   vdd \
        Xampturn pfet_01v8_lvt  4       0.5     1         ampn    ampb   vdd \
        Xbufdioa pfet_01v8_lvt  8       0.5     2         bufa    bufa   vdd \
        Xbufdiob pfet_01v8_lvt  8       0.5     2         bufb    bufb   vdd \
        Xbufturn pfet_01v8_lvt  8       0.5     2         bufn    bufb   vdd \
        Xbufup   pfet_01v8_lvt  24      0.5     6         vtop    bufa   vdd \
    ]

    # Device cells
    set geometry [dict create]
    foreach {name device w l nf drain gate source} [concat $n_row $p_row] {
        dict set geometry $name [transistor $name sky130_fd_pr__$device $w $l $nf]
    }
    lassign $res_shift bot_shift bias_shift top_shift
    set resistors [list \
        Xrbot  [resistor Xrbot 40]  $bot_shift  vss   vref \
        Xrbias [resistor Xrbias 40] $bias_shift nbias vdd \
        Xrtop  [resistor Xrtop 8]   $top_shift  vref  vdd \
    ]
    set cap [capacitor Xvtopcap 30 30]

    # Vertical plan, bottom up: vss rail, resistors, vss strap, n row,
    # channel, p row, vdd rail
    set stack_top $bottom_y0
    foreach {name r shift low high} $resistors {
        lassign [dict get $r bbox] bx1 by1 bx2 by2
        set stack_top [expr {$stack_top + ($bx2 - $bx1) + 0.6}]
    }
    set strap_y [grid [expr {$stack_top + 0.2}]]
    set n_row_y [grid [expr {$strap_y + 0.6}]]
    set track_bottom [grid [expr {$n_row_y + $n_row_height + 0.8}]]
    set track_count [llength $tracks]
    set track_top [expr {$track_bottom + ($track_count - 1) * $track_pitch}]
    set track_y [dict create]
    set track_x [dict create]
    for {set k 0} {$k < $track_count} {incr k} {
        set net [lindex $tracks $k]
        dict set track_y $net [grid [expr {$track_top - $k * $track_pitch}]]
        dict set track_x $net {}
    }
    set p_row_y [grid [expr {$track_top + 0.8}]]
    set vdd_y [grid [expr {$p_row_y + $p_row_height}]]

    load replica_bias
    box values 0 0 0 0

    # met1 drops end on their track from above, met3 rises from below
    set drops {}
    set rises {}

    # ------------------------------------------------------------------------
    # Resistors
    # ------------------------------------------------------------------------

    # On their side, stacked above the vss rail; their rises fix gaps in the
    # n row above them.
    set keepouts {}
    set stack_y $bottom_y0
    set res_right 0
    foreach {name r shift low high} $resistors {
        lassign [dict get $r bbox] bx1 by1 bx2 by2
        set half [expr {($bx2 - $bx1) / 2.0}]
        set ty [grid [expr {$stack_y + $half}]]
        set tx [grid [expr {1.6 + $by2 + $shift}]]
        box values 0 0 0 0
        getcell [dict get $r cell] 90 child 0 0 parent ${tx}um ${ty}um
        set end [dict get $r end]
        foreach {net ex} [list $low [expr {$tx - $end}] $high [expr {$tx + $end}]] {
            stack $ex $ty
            lappend rises $net $ex $ty
            lappend keepouts $ex
        }

        # Substrate tie on the ring's left end, out to the vss spine
        set tie_x [expr {$tx + [lindex [dict get $r ring] 1] + 0.085}]
        mcon $tie_x $ty
        rect metal1 0.47 [expr {$ty - 0.13}] $tie_x [expr {$ty + 0.13}]

        set stack_y [expr {$stack_y + 2.0 * $half + 0.6}]
        set res_right [expr {max($res_right, $tx + $by2)}]
    }

    # ------------------------------------------------------------------------
    # Transistor rows
    # ------------------------------------------------------------------------

    set well_top $p_row_y
    foreach {kind row row_y row_height} [list n $n_row $n_row_y $n_row_height p $p_row $p_row_y $p_row_height] {
        set x $row_x0
        foreach {name device w l nf drain gate source} $row {
            set g [dict get $geometry $name]
            lassign [dict get $g bbox] bx1 by1 bx2 by2
            set pmos [dict get $g pmos]
            set hp [dict get $g half_pitch]
            if {$by2 - $by1 > $row_height} {
                error "$name is taller than its row"
            }

            # Slide along until no met3 stack of this device sits on a
            # resistor's rise
            if {!$pmos} {
                set offsets [list [expr {$bx1 - 0.35}] [expr {-$nf * $hp}]]
                if {$source ne "vss"} {
                    lappend offsets [expr {(2 - $nf) * $hp}]
                }
                set clear 0
                while {!$clear} {
                    set clear 1
                    foreach keepout $keepouts {
                        foreach offset $offsets {
                            if {abs($x - $bx1 + $offset - $keepout) < 0.7} {
                                set clear 0
                            }
                        }
                    }
                    if {!$clear} {
                        set x [expr {$x + 0.1}]
                    }
                }
            }
            set ox [grid [expr {$x - $bx1}]]
            set oy [grid [expr {$row_y - $by1}]]
            box values 0 0 0 0
            getcell [dict get $g cell] child 0 0 parent ${ox}um ${oy}um

            set fw [dict get $g w]
            lassign [dict get $g ring] rx1 ry1 rx2 ry2
            lassign [dict get $g gate] gx1 gy1 gx2 gy2
            set column [expr {$ox + $bx1 - 0.35}]
            set sy [expr {$oy + [dict get $g strip_y]}]

            # Gate contacts joined and led out on the left
            set gate_y [expr {$oy + ($gy1 + $gy2) / 2.0}]
            rect metal1 [expr {$column - 0.13}] [expr {$gate_y - 0.115}] \
                        [expr {$ox + $gx2 + 0.03}] [expr {$gate_y + 0.115}]

            # Drain and source strips joined on met2 across the fingers
            set strips {}
            for {set j 0} {$j <= $nf} {incr j} {
                lappend strips [expr {$ox + (2 * $j - $nf) * $hp}]
            }
            if {$nf > 1} {
                if {!$pmos && $fw < 1.8} {
                    error "$name: fingers under 1.8 um leave no room for the met2 bars"
                }
                set drain_bar [expr {$sy + $fw / 4.0}]
                set source_bar [expr {$sy - $fw / 4.0}]
                foreach {bar first} [list $drain_bar 0 $source_bar 1] {
                    set last [expr {$first + (($nf - $first) / 2) * 2}]
                    rect metal2 [expr {[lindex $strips $first] - 0.2}] [expr {$bar - 0.13}] \
                                [expr {[lindex $strips $last] + 0.2}]  [expr {$bar + 0.13}]
                    for {set j $first} {$j <= $nf} {incr j 2} {
                        via1 [lindex $strips $j] $bar
                    }
                }
            }
            set tie_x [expr {$ox + $rx2 - 0.085}]

            if {$pmos} {
                # Every terminal drops to the channel, the well tie goes up
                lappend drops $gate   $column [expr {$gate_y + 0.115}]
                lappend drops $drain  [lindex $strips 0] $sy
                lappend drops $source [lindex $strips 1] $sy
                set tie_y [expr {$oy + $ry2 - 0.085}]
                mcon $tie_x $tie_y
                rect metal1 [expr {$tie_x - 0.13}] [expr {$tie_y - 0.1}] \
                            [expr {$tie_x + 0.13}] [expr {$vdd_y + 0.3}]
                if {![info exists well_x1]} {set well_x1 [expr {$ox + $bx1}]}
                set well_x2 [expr {$ox + $bx2}]
                set well_top [expr {max($well_top, $oy + $by2)}]
            } else {
                # Signals rise to the channel, vss goes down to the strap
                stack $column $gate_y
                lappend rises $gate $column $gate_y
                stack [lindex $strips 0] $sy
                lappend rises $drain [lindex $strips 0] $sy
                set source_x [lindex $strips 1]
                if {$source eq "vss"} {
                    rect metal1 [expr {$source_x - 0.13}] $sy [expr {$source_x + 0.13}] $strap_y
                } else {
                    stack $source_x $sy
                    lappend rises $source $source_x $sy
                }
                set tie_y [expr {$oy + $ry1 + 0.085}]
                mcon $tie_x $tie_y
                rect metal1 [expr {$tie_x - 0.13}] [expr {$tie_y + 0.1}] \
                            [expr {$tie_x + 0.13}] $strap_y
            }

            set x [expr {$ox + $bx2 + $gap}]
        }
        set ${kind}_row_right $x
    }

    # One n-well under the whole p row, since the rings sit closer than the
    # well spacing rule allows for separate wells
    rect nwell $well_x1 $p_row_y $well_x2 $well_top

    rect metal1 0.47 [expr {$strap_y - 0.2}] $n_row_right [expr {$strap_y + 0.2}]

    # ------------------------------------------------------------------------
    # Capacitor
    # ------------------------------------------------------------------------

    # Bottom plate down to the vss rail, top plate out on met4 to the left,
    # past the MIM spacing to other met3
    set plate [dict get $cap plate]
    set spine_x [grid [expr {$p_row_right + 0.8}]]
    set left [expr {max($n_row_right, $res_right, $spine_x + 0.6) + 2.2}]
    set cap_x [grid [expr {$left - [lindex $plate 0]}]]
    set cap_y [grid [expr {$bottom_y0 - [lindex $plate 1]}]]
    box values 0 0 0 0
    getcell [dict get $cap cell] child 0 0 parent ${cap_x}um ${cap_y}um
    set plate_bottom [expr {$cap_y + [lindex $plate 1]}]
    foreach dx {-6 0 6} {
        set vx [expr {$cap_x + $dx}]
        rect metal3 [expr {$vx - 0.5}] 0.3 [expr {$vx + 0.5}] [expr {$plate_bottom + 0.5}]
        via2 $vx 0.5
        via1 $vx 0.5
    }
    set island_x [grid [expr {$cap_x + [lindex $plate 0] - 1.7}]]
    set vtop_y [dict get $track_y vtop]
    rect metal4 [expr {$island_x - 0.25}] [expr {$vtop_y - 0.4}] \
                [expr {$cap_x + [lindex [dict get $cap top] 0] + 1.0}] [expr {$vtop_y + 0.4}]
    via3 $island_x $vtop_y
    via2 $island_x $vtop_y
    centred metal3 $island_x $vtop_y 0.6 0.6
    dict lappend track_x vtop $island_x
    set cap_right [expr {$cap_x + [lindex $plate 2]}]

    # ------------------------------------------------------------------------
    # Channel, rails and ports
    # ------------------------------------------------------------------------

    foreach {net ex ey} $drops {
        set ty [dict get $track_y $net]
        rect metal1 [expr {$ex - 0.13}] $ey [expr {$ex + 0.13}] [expr {$ty - 0.19}]
        via1 $ex $ty
        dict lappend track_x $net $ex
    }
    foreach {net ex ey} $rises {
        set ty [dict get $track_y $net]
        rect metal3 [expr {$ex - 0.15}] $ey [expr {$ex + 0.15}] [expr {$ty + 0.17}]
        via2 $ex $ty
        dict lappend track_x $net $ex
    }

    set width [grid [expr {$cap_right + 1.4}]]
    dict lappend track_x vss 0.6
    dict lappend track_x vdd $spine_x
    foreach net {vctrl vbp vtop} {
        dict lappend track_x $net 0
    }
    foreach net $tracks {
        set xs [lsort -real [dict get $track_x $net]]
        set ty [dict get $track_y $net]
        set x1 [expr {max(0.0, [lindex $xs 0] - 0.25)}]
        rect metal2 $x1 [expr {$ty - $track_w / 2.0}] \
                    [expr {[lindex $xs end] + 0.25}] [expr {$ty + $track_w / 2.0}]
    }

    rect metal1 0 0 $width $rail_h
    rect metal1 0 $vdd_y $width [expr {$vdd_y + $rail_h}]
    rect metal1 0.47 0.5 0.73 [expr {[dict get $track_y vss] + 0.19}]
    via1 0.6 [dict get $track_y vss]
    rect metal1 [expr {$spine_x - 0.13}] [expr {[dict get $track_y vdd] - 0.19}] \
                [expr {$spine_x + 0.13}] [expr {$vdd_y + 0.5}]
    via1 $spine_x [dict get $track_y vdd]

    set index 1
    foreach net $ports {
        switch $net {
            vdd {box values 0um ${vdd_y}um 1um [expr {$vdd_y + $rail_h}]um
                 label vdd n metal1}
            vss {box values 0um 0um 1um ${rail_h}um
                 label vss s metal1}
            default {
                set ty [dict get $track_y $net]
                box values 0um [expr {$ty - $track_w / 2.0}]um 0.3um [expr {$ty + $track_w / 2.0}]um
                label $net w metal2
            }
        }
        port make $index
        incr index
    }

    units {*}$saved_units
    snap $saved_snap
    if {$saved_cell ni {"" "(UNNAMED)" replica_bias}} {
        load $saved_cell
    }
}

proc draw_replica_bias {} {
    replica_bias::draw
}

# ----------------------------------------------------------------------------
# Line
# ----------------------------------------------------------------------------
# Cell k drives cell k + 1 on two metal2 rows. Odd cells use rows 2 and 0
# and even cells rows 3 and 1, so the inputs and outputs of a cell never
# share a row. tp runs further along its row than tn, and its row sits
# higher by half the difference to make up for it. Each tap leaves its row
# on metal4 over the vctrl ground plane, and tn takes a jog as long as the
# rise that tp has above it.
proc draw_delay_line {cell input} {
    set width  [dict get $cell width]
    set pitch  [dict get $cell pitch]
    set track0 [dict get $cell track0]
    set pad_y  [dict get $cell pair_pad_y]
    lassign [dict get $cell pair_pad_x] pad_left pad_right
    lassign [dict get $cell drain_x] drain_left drain_right
    set tap_end -1.2

    load delay_line -silent
    select top cell

    # cells and dummy
    for {set k 1} {$k <= 11} {incr k} {
        box values [iu [expr {($k - 1) * $width}]] 0 [iu [expr {($k - 1) * $width}]] 0
        getcell delay_cell child 0 0
    }
    set x_input [expr {-[dict get $input width] - 1.5}]
    box values [iu $x_input] 0 [iu $x_input] 0
    getcell line_input child 0 0

    # rails from the line input to the first cell
    rect metal2 [expr {$x_input + 1.0}] [dict get $cell vss_lo] 0 [dict get $cell vss_hi]
    hwire metal2 [expr {$x_input + 1.0}] 0 [dict get $cell y_vdd] 0.70

    # line input to cell 1, on the rows of an even cell
    set tracks [dict get $input tracks]
    set rows {}
    for {set r 0} {$r < 4} {incr r} { lappend rows [expr {$track0 + $r * $pitch}] }
    foreach net {outp outn} x_jog {-0.3 -1.1} row [list [lindex $rows 3] [lindex $rows 1]] \
            pad [list $pad_right $pad_left] {
        hwire metal2 [expr {$x_input + [dict get $input width] - 0.5}] $x_jog [dict get $tracks $net] 0.30
        via2 $x_jog [dict get $tracks $net]
        vwire metal3 $x_jog $row [dict get $tracks $net] 0.30
        via2 $x_jog $row
        hwire metal2 $x_jog $pad $row 0.40
        vwire metal1 $pad $row $pad_y 0.26
        via1 $pad $row
    }

    # cell to cell, and the taps
    for {set k 1} {$k <= 10} {incr k} {
        set x0 [expr {($k - 1) * $width}]
        set x1 [expr {$k * $width}]
        if {$k % 2} {
            set row_p [lindex $rows 2]
            set row_n [lindex $rows 0]
        } else {
            set row_p [lindex $rows 3]
            set row_n [lindex $rows 1]
        }
        foreach drain [list $drain_left $drain_right] pad [list $pad_right $pad_left] row [list $row_p $row_n] {
            hwire metal2 [expr {$x0 + $drain}] [expr {$x1 + $pad}] $row 0.40
            via2 [expr {$x0 + $drain}] $row
            vwire metal1 [expr {$x1 + $pad}] $row $pad_y 0.26
            via1 [expr {$x1 + $pad}] $row
        }

        set x_tp [expr {$x1 - 0.45}]
        set x_tn [expr {$x1 + 0.30}]
        set x_tn_via [expr {$x_tn + $row_p - $row_n}]
        via2 $x_tp $row_p
        via3 $x_tp $row_p
        vwire metal4 $x_tp $tap_end $row_p 0.30
        via2 $x_tn_via $row_n
        via3 $x_tn_via $row_n
        hwire metal4 [expr {$x_tn - 0.15}] $x_tn_via $row_n 0.30
        vwire metal4 $x_tn $tap_end [expr {$row_n + 0.15}] 0.30
        label_on tp$k metal4 $x_tp [expr {$tap_end + 0.15}]
        label_on tn$k metal4 $x_tn [expr {$tap_end + 0.15}]
    }

    # bus ends and the vss strap that joins the shields
    set x_end [expr {11 * $width}]
    foreach key {y_s1 y_vctrl y_s2 y_vbp y_s3} w {0.40 0.60 0.40 0.60 0.40} {
        hwire metal2 $x_end [expr {$x_end + 1.0}] [dict get $cell $key] $w
    }
    rect metal2 $x_end [dict get $cell vss_lo] [expr {$x_end + 1.0}] [dict get $cell vss_hi]
    hwire metal2 $x_end [expr {$x_end + 1.0}] [dict get $cell y_vdd] 0.70
    set x_strap [expr {$x_end + 0.2}]
    rect metal3 [expr {$x_end - 0.1}] [expr {[dict get $cell y_s1] - 0.30}] [expr {$x_end + 0.5}] [dict get $cell y_s3]
    foreach key {y_s1 y_vss y_s2 y_s3} { via2 $x_strap [dict get $cell $key] }

    # ports
    label_on in    metal2 [expr {$x_input + 0.45}] [dict get $tracks in]
    label_on vdd   metal2 0.5 [dict get $cell y_vdd]
    label_on vss   metal2 0.5 [dict get $cell y_vss]
    label_on vctrl metal2 0.5 [dict get $cell y_vctrl]
    label_on vbp   metal2 0.5 [dict get $cell y_vbp]

    return $x_end
}

# ----------------------------------------------------------------------------
# Replica bias beside the line
# ----------------------------------------------------------------------------
# The bias cell has vdd and vss rails on metal1 at its bottom and top, and
# vctrl, vbp and vtop on metal2 at its left edge. Each bus of the line
# turns on metal3 in the gap to the height of its pin.
proc pin_of {child net} {
    load $child -silent
    select top cell
    box values -1 -1 -1 -1
    findlabel $net
    set b [box values]
    if {$b eq "-1 -1 -1 -1"} { error "$child has no label $net" }
    return [list [expr {([lindex $b 0] + [lindex $b 2]) / 2.0 / $::grid}] \
                 [expr {([lindex $b 1] + [lindex $b 3]) / 2.0 / $::grid}]]
}

proc place_replica_bias {cell x_end} {
    set x_bias [expr {$x_end + 4.0}]
    set pins {}
    foreach net {vctrl vbp vtop vdd vss} { dict set pins $net [pin_of replica_bias $net] }

    load delay_line -silent
    box values [iu $x_bias] 0 [iu $x_bias] 0
    getcell replica_bias child 0 0

    # vss rail to the strap
    set y_vss [lindex [dict get $pins vss] 1]
    hwire metal1 [expr {$x_end - 0.1}] [expr {$x_bias + 1.0}] $y_vss 0.6
    via1 [expr {$x_end + 0.2}] $y_vss
    via2 [expr {$x_end + 0.2}] $y_vss

    # vdd, vctrl and vbp turn in the gap
    foreach net {vdd vctrl vbp} x_turn [list [expr {$x_end + 1.6}] [expr {$x_end + 2.4}] [expr {$x_end + 3.2}]] \
            y_bus [list [dict get $cell y_vdd] [dict get $cell y_vctrl] [dict get $cell y_vbp]] {
        set y_pin [lindex [dict get $pins $net] 1]
        hwire metal2 [expr {$x_end + 0.9}] $x_turn $y_bus [expr {$net eq "vdd" ? 0.70 : 0.60}]
        via2 $x_turn $y_bus
        vwire metal3 $x_turn $y_bus $y_pin 0.30
        via2 $x_turn $y_pin
        if {$net eq "vdd"} {
            via1 $x_turn $y_pin
            hwire metal1 $x_turn [expr {$x_bias + 1.0}] $y_pin 0.6
        } else {
            hwire metal2 $x_turn [expr {$x_bias + 0.3}] $y_pin 0.30
        }
    }

    lassign [dict get $pins vtop] x_vtop y_vtop
    label_on vtop metal2 [expr {$x_bias + $x_vtop}] $y_vtop
}

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
draw_replica_bias
draw_delay_cell
set input [draw_line_input $cell]
set x_end [draw_delay_line $cell $input]
place_replica_bias $cell $x_end
save delay_line
gds write delay_line.gds
quit -noprompt
