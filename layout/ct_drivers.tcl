# ct_drivers layout: eight ct_half in two rows, A B C D over D C B A
# Run by `make layout` from the project root; it writes build/gds/ct_drivers.gds and, beside it,
# ct_drivers.place with the path and centre of each half.

# ct_half sizes, exactly as in xschem/ct_half.sch (per stage: pmos count, w, nmos count, w)
set stages {
    {2 4.635 1 3.865}
    {2 5.57 1 4.64}
    {3 5.36 2 3.35}
    {5 5.575 2 5.805}
}
set switch_count 4
set switch_w 22.5
set switch_ng 4
set gate_l 0.13

# drawing helpers, all in um
proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]; set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]; set yb [expr {max($y1, $y2)}]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via stack from metal $lower up to metal $upper, centred on x y
proc stack {x y lower upper} {
    for {set m $lower} {$m <= $upper} {incr m} {
        pad metal$m $x $y 0.25
    }
    for {set m $lower} {$m < $upper} {incr m} {
        pad via$m $x $y 0.13
    }
}

proc mid {pair} {
    return [expr {([lindex $pair 0] + [lindex $pair 1]) / 2.0}]
}

proc bbox_of {instance} {
    select clear
    select cell $instance
    set values [box values]
    select clear
    return $values
}

proc device {type instance x y params} {
    box ${x}um ${y}um ${x}um ${y}um
    set defaults [sg13g2::sg13_lv_${type}_defaults]
    magic::gencell sg13g2::sg13_lv_$type $instance {*}[dict merge $defaults $params]
    return [bbox_of $instance]
}

# gate contacts on the side facing the other row, vias only on drains
proc mos_params {w nf gate_side} {
    global gate_l
    set top [expr {$gate_side eq "top"}]
    return [list w $w l $gate_l nf $nf topc $top botc [expr {!$top}] \
        viasrc 0 viadrn 100 viagate 0 conn_gates 1]
}

# x centre of diffusion strip k of an nf-finger device centred on xc
proc strip_x {xc nf k} {
    return [expr {$xc + ($k - $nf / 2.0) * 0.51}]
}

# half cell levels (the switch sits at y = 0, next to the rf spine)
set margin 0.6
set gap 1.6
set bb_bar {0.3 0.9}
set switch_bottom 1.3
set vss_rail {8.25 9.25}
set nmos_bottom 9.67
set out_bar {16.45 16.95}
set pmos_bottom 17.3
set vdd_rail {23.85 25.25}
set well_top 25.55

set out_y [mid $out_bar]

# half width from the pmos row
set half_width [expr {2 * $margin + $gap}]
foreach stage $stages {
    set half_width [expr {$half_width + $gap + [lindex $stage 0] * 0.51 + 0.92}]
}

# ct_half
load ct_half -silent
snap internal
set x [expr {$margin + $gap}]
set link_x {}
set inner_labels {}
set index 0
foreach stage $stages {
    incr index
    lassign $stage np wp nn wn
    lappend link_x [expr {$x - $gap / 2.0}]
    set xc [expr {$x + ($np * 0.51 + 0.92) / 2.0}]
    if {$index == 1} { set in_x $xc }

    # pmos: sources up to vdd, drains down to the output bar
    lassign [device pmos mp$index [expr {$xc - ($np * 0.51 + 0.92) / 2.0}] $pmos_bottom [mos_params $wp $np bottom]] px1 py1 px2 py2
    set pxc [expr {($px1 + $px2) / 2.0}]
    for {set k 0} {$k <= $np} {incr k} {
        set sx [strip_x $pxc $np $k]
        if {$k % 2} {
            rect metal1 [expr {$sx - 0.13}] [expr {$py2 - 0.6}] [expr {$sx + 0.13}] [lindex $vdd_rail 0]
        } else {
            rect metal2 [expr {$sx - 0.1}] [expr {$py1 + 0.6}] [expr {$sx + 0.1}] [lindex $out_bar 0]
        }
    }
    set pgate [list [expr {$py1 + 0.07}] [expr {$py1 + 0.23}]]

    # nmos: sources down to vss, drains up to the output bar
    lassign [device nmos mn$index [expr {$xc - ($nn * 0.51 + 0.3) / 2.0}] $nmos_bottom [mos_params $wn $nn top]] nx1 ny1 nx2 ny2
    set nxc [expr {($nx1 + $nx2) / 2.0}]
    for {set k 0} {$k <= $nn} {incr k} {
        set sx [strip_x $nxc $nn $k]
        if {$k % 2} {
            rect metal1 [expr {$sx - 0.13}] [expr {$ny1 + 0.4}] [expr {$sx + 0.13}] [lindex $vss_rail 1]
        } else {
            rect metal2 [expr {$sx - 0.1}] [expr {$ny2 - 0.6}] [expr {$sx + 0.1}] [lindex $out_bar 1]
        }
    }
    set ngate [list [expr {$ny2 - 0.23}] [expr {$ny2 - 0.07}]]

    # input: gate bars joined by a link in the gap to the left
    set lx [lindex $link_x end]
    rect metal1 [expr {$lx - 0.15}] [lindex $pgate 0] $pxc [lindex $pgate 1]
    rect metal1 [expr {$lx - 0.15}] [lindex $ngate 0] $nxc [lindex $ngate 1]
    rect metal1 [expr {$lx - 0.15}] [lindex $ngate 0] [expr {$lx + 0.15}] [lindex $pgate 1]

    # output bar, from the first drain to the next gap
    set first [expr {min([strip_x $pxc $np 0], [strip_x $nxc $nn 0]) - 0.1}]
    set x [expr {$x + $np * 0.51 + 0.92 + $gap}]
    rect metal2 $first [lindex $out_bar 0] [expr {$x - $gap / 2.0 + 0.25}] [lindex $out_bar 1]
    if {$index > 1} { stack $lx $out_y 1 2 }

    if {$index < [llength $stages]} {
        lappend inner_labels s$index [expr {($first + $x - $gap / 2.0) / 2.0}]
    }
}

# output of the last stage: g riser in the last gap, down to the switch gates
set g_x [expr {$x - $gap / 2.0}]

# switch: four devices spread under the chain, rf on the sources, bb on the drains
set finger_w [expr {round($switch_w / $switch_ng * 200) / 200.0}]
set switch_cell [expr {$switch_ng * 0.51 + 0.3}]
set switch_pitch [expr {($g_x - 1.2 - $margin - $switch_count * $switch_cell) / ($switch_count - 1) + $switch_cell}]
set rf_x {}
for {set i 1} {$i <= $switch_count} {incr i} {
    set sx0 [expr {$margin + ($i - 1) * $switch_pitch}]
    lassign [device nmos msw$i $sx0 $switch_bottom [mos_params $finger_w $switch_ng top]] sx1 sy1 sx2 sy2
    set sxc [expr {($sx1 + $sx2) / 2.0}]
    for {set k 0} {$k <= $switch_ng} {incr k} {
        set stx [strip_x $sxc $switch_ng $k]
        if {$k % 2} {
            rect metal1 [expr {$stx - 0.13}] [expr {$sy1 + 0.4}] [expr {$stx + 0.13}] 0
            lappend rf_x $stx
        } else {
            rect metal2 [expr {$stx - 0.1}] [expr {$sy1 + 0.6}] [expr {$stx + 0.1}] [lindex $bb_bar 0]
        }
    }
    set switch_gate [list [expr {$sy2 - 0.23}] [expr {$sy2 - 0.07}]]
    if {$i == 1} { set gate_start $sxc }
    if {$i == 2} { set bb_x [expr {$sx2 + ($switch_pitch - $switch_cell) / 2.0}] }
}
rect metal1 $gate_start [lindex $switch_gate 0] [expr {$g_x + 0.15}] [lindex $switch_gate 1]
rect metal2 $margin [lindex $bb_bar 0] [expr {$g_x - 1.0}] [lindex $bb_bar 1]
set switch_gate_y [mid $switch_gate]
rect metal2 [expr {$g_x - 0.15}] $switch_gate_y [expr {$g_x + 0.15}] $out_y
stack $g_x $switch_gate_y 1 2

# substrate ties under vss, n-well ties under vdd
set tie_x1 [expr {$margin - 0.3}]
set tie_x2 [expr {$half_width - $margin + 0.3}]
rect ptap [expr {$tie_x1 + 0.2}] [expr {[lindex $vss_rail 0] + 0.15}] [expr {$tie_x2 - 0.2}] [expr {[lindex $vss_rail 1] - 0.15}]
rect ptapc [expr {$tie_x1 + 0.35}] [expr {[lindex $vss_rail 0] + 0.3}] [expr {$tie_x2 - 0.35}] [expr {[lindex $vss_rail 1] - 0.3}]
rect nwell 0 [expr {$pmos_bottom + 0.06}] $half_width $well_top
rect ntap [expr {$tie_x1 + 0.2}] [expr {[lindex $vdd_rail 0] + 0.2}] [expr {$tie_x2 - 0.2}] [expr {[lindex $vdd_rail 1] - 0.2}]
rect ntapc [expr {$tie_x1 + 0.35}] [expr {[lindex $vdd_rail 0] + 0.35}] [expr {$tie_x2 - 0.35}] [expr {[lindex $vdd_rail 1] - 0.35}]
rect metal1 0 [lindex $vss_rail 0] $half_width [lindex $vss_rail 1]
rect metal1 0 [lindex $vdd_rail 0] $half_width [lindex $vdd_rail 1]

# taps down to the channel: input and g on metal4, bb on metal2
# The input tap drops over the first stage, away from the g tap of the half next to it.
set link [lindex $link_x 0]
stack $link $out_y 1 3
rect metal3 [expr {$link - 0.25}] [expr {$out_y - 0.25}] [expr {$in_x + 0.25}] [expr {$out_y + 0.25}]
stack $in_x $out_y 3 4
rect metal4 [expr {$in_x - 0.25}] $out_y [expr {$in_x + 0.25}] 0
stack $g_x $switch_gate_y 2 4
rect metal4 [expr {$g_x - 0.25}] $switch_gate_y [expr {$g_x + 0.25}] 0
rect metal2 [expr {$bb_x - 0.3}] [lindex $bb_bar 1] [expr {$bb_x + 0.3}] 0

# getcell places the bounding box, and upsidedown flips about it, so the rows rely on this box
select top cell
lassign [box values] bx1 by1 bx2 half_height
select clear
if {abs($bx1) > 0.001 || abs($by1) > 0.001 || abs($bx2 - $half_width) > 0.001} {
    error "ct_half spans $bx1 $by1 $bx2 $half_height, not 0 0 $half_width"
}

# array: top row A B C D over bottom row D C B A, the bottom row mirrored in y
# The channel between the rows holds the input straps on metal5 next to the top row, over
# bare substrate, then the g and bb straps on metal3 over the rf spine.
# Every p and g strap lies between two quiet tracks (vss dummies, bb straps or the vss shield).
# Side by side in phase order, each strap would couple to the one whose edge runs
# the other way at the same moment, which slows every path but the first by about 3 ps.
set input_tracks {dummy p0 dummy p1 dummy p2 dummy p3 dummy}
set input_pitch 1.6
set track_space 0.6
set middle_tracks {bb0 1.6 g0 0.6 bb1 1.6 g1 0.6 bb2 1.6 g2 0.6 bb3 1.6 g3 0.6 shield 0.6}
set spine 0.4
foreach {net width} $middle_tracks {
    set spine [expr {$spine + $width + $track_space}]
}
set input_zone [expr {([llength $input_tracks] - 1) * $input_pitch + 2.4}]
set row_y [expr {($spine + $input_zone) / 2.0}]
set spine_top [expr {$row_y - $input_zone}]
set array_width [expr {4 * $half_width}]

load ct_drivers -silent
snap internal
set placement {}
foreach {row path_order} {top {0 1 2 3} bot {3 2 1 0}} {
    for {set column 0} {$column < 4} {incr column} {
        set x0 [expr {$column * $half_width}]
        if {$row eq "top"} {
            box ${x0}um ${row_y}um ${x0}um ${row_y}um
        } else {
            box ${x0}um [expr {-$row_y - $half_height}]um ${x0}um [expr {-$row_y - $half_height}]um
        }
        getcell ct_half
        identify x$row$column
        if {$row eq "bot"} { upsidedown }
        select clear
        set yc [expr {($row eq "top" ? 1 : -1) * ($row_y + $half_height / 2.0)}]
        lappend placement [list x$row$column [lindex $path_order $column] [format %.3f [expr {$x0 + $half_width / 2.0}]] [format %.3f $yc]]
    }
}

# local y of the half to array y, per row
proc row_to_array {row y} {
    global row_y
    return [expr {$row eq "top" ? $row_y + $y : -$row_y - $y}]
}

# Inner stage outputs are labelled in the top cell as x<row><column>_s1 to _s3,
# on a patch of the bar's own metal2, because only top-cell labels name nets in
# the flat extracted netlist that the benches probe.
foreach entry $placement {
    lassign $entry instance
    set row [string range $instance 1 3]
    set x0 [expr {[string index $instance end] * $half_width}]
    foreach {name x} $inner_labels {
        set y [row_to_array $row $out_y]
        pad metal2 [expr {$x0 + $x}] $y 0.15
        box [expr {$x0 + $x}]um ${y}um [expr {$x0 + $x}]um ${y}um
        label ${instance}_$name c metal2
    }
}

# rf spine under the g and bb straps, reached by the top row's rf strips
rect metal1 0 [expr {-$row_y}] $array_width $spine_top
for {set column 0} {$column < 4} {incr column} {
    foreach x $rf_x {
        set x [expr {$column * $half_width + $x}]
        rect metal1 [expr {$x - 0.13}] $row_y [expr {$x + 0.13}] $spine_top
    }
}

# Every strap runs the full array width, so B and C carry the same length as A and D, and every
# tap, even at the ends of a row, crosses every strap of the other rows.
set xa 0.3
set xb [expr {$array_width - 0.3}]
set track_y {}
set y [expr {$spine_top - 0.2 - $track_space / 2.0}]
set vss_x [expr {$array_width + 1.0}]
set vdd_x [expr {$array_width + 3.0}]
foreach {net width} $middle_tracks {
    if {$net eq "shield"} {
        rect metal3 $xa [expr {$y - $width}] [expr {$vss_x + 0.25}] $y
        stack $vss_x [expr {$y - $width / 2.0}] 2 3
    } else {
        dict set track_y $net [expr {$y - $width / 2.0}]
        rect metal3 $xa [expr {$y - $width}] $xb $y
    }
    set y [expr {$y - $width - $track_space}]
}

set y [expr {$row_y - 1.2}]
foreach net $input_tracks {
    if {$net eq "dummy"} {
        rect metal5 $xa [expr {$y - 0.2}] [expr {$vss_x + 0.25}] [expr {$y + 0.2}]
        stack $vss_x $y 2 5
    } else {
        dict set track_y $net $y
        rect metal5 $xa [expr {$y - 0.2}] $xb [expr {$y + 0.2}]
    }
    set y [expr {$y - $input_pitch}]
}

# taps from each half to its tracks; the two halves of a column share x, so each row jogs to its own side
proc tap {layer x0 local jog row track_y lower upper} {
    set edge [row_to_array $row 0]
    set side [expr {$row eq "top" ? 1 : -1}]
    set x [expr {$x0 + $local + $jog * $side}]
    set half [expr {$layer eq "metal2" ? 0.3 : 0.25}]
    rect $layer [expr {$x0 + $local - $half * $side}] $edge [expr {$x + $half * $side}] [expr {$edge - 2 * $half * $side}]
    rect $layer [expr {$x - $half}] $edge [expr {$x + $half}] $track_y
    stack $x $track_y $lower $upper
}
foreach {row path_order} {top {0 1 2 3} bot {3 2 1 0}} {
    for {set column 0} {$column < 4} {incr column} {
        set path [lindex $path_order $column]
        set x0 [expr {$column * $half_width}]
        tap metal4 $x0 $in_x 0.8 $row [dict get $track_y p$path] 4 5
        tap metal4 $x0 $g_x 0.7 $row [dict get $track_y g$path] 3 4
        tap metal2 $x0 $bb_x 1.0 $row [dict get $track_y bb$path] 2 3
    }
}

# supplies on the right: vss joins the two vss rails, vdd the two vdd rails
foreach {name x rail} [list vss $vss_x $vss_rail vdd $vdd_x $vdd_rail] {
    foreach row {top bot} {
        set ya [row_to_array $row [lindex $rail 0]]
        set yb [row_to_array $row [lindex $rail 1]]
        rect metal1 $array_width $ya [expr {$x + 0.5}] $yb
        rect via1 [expr {$x - 0.35}] [expr {min($ya, $yb) + 0.15}] [expr {$x + 0.35}] [expr {max($ya, $yb) - 0.15}]
    }
    set top [row_to_array top [lindex $rail 1]]
    rect metal2 [expr {$x - 0.5}] $top [expr {$x + 0.5}] [expr {-$top}]
}

# ports, in the schematic's order
proc port_label {name index layer x y} {
    box [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name c $layer
    port make $index
}
set label_x [expr {3 * $half_width + $in_x}]
set index 0
foreach name {p0 p1 p2 p3} {
    port_label $name [incr index] metal5 $label_x [dict get $track_y $name]
}
set label_x [expr {3 * $half_width + $bb_x}]
foreach name {g0 g1 g2 g3} {
    port_label $name [incr index] metal3 $label_x [dict get $track_y $name]
}
port_label rf [incr index] metal1 [expr {$array_width - 0.5}] [expr {$spine_top - 0.5}]
foreach name {bb0 bb1 bb2 bb3} {
    port_label $name [incr index] metal3 $label_x [dict get $track_y $name]
}
port_label vdd [incr index] metal2 $vdd_x 0
port_label vss [incr index] metal2 $vss_x 0

file mkdir build/gds
gds write build/gds/ct_drivers.gds

set out [open build/gds/ct_drivers.place w]
puts $out "# written by layout/ct_drivers.tcl: instance path x_um y_um"
foreach entry $placement { puts $out [join $entry " "] }
close $out
quit -noprompt
