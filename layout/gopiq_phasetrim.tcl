# ==============================================================================
# gopiq_phasetrim.tcl  Layout of the phase trim ladders
# ==============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       layout/gopiq_phasetrim.tcl
# The ladder from ip is drawn above the centre line y = 0 and the ladder from
# in is its mirror image below it. The MIM arrays straddle the line, with the
# ip ladder's units in their upper inner row. Each ladder's nets run on a
# channel of metal2 tracks along the array edge; its resistor row hangs under
# that channel, and its switches sit by the centre line, where the gate tracks
# they share with the drivers run. ip and in enter at the left, qsp and qsn
# leave at the right, and the codes and supplies leave at the bottom.

source [file join [file dirname [info script]] primitives.tcl]

# ------------------------------------------------------------------------------
# Mirror
# ------------------------------------------------------------------------------
# Every shape goes through rect, so the in ladder is drawn by the same code
# as the ip ladder with rect flipping y about the centre line.
set flip 0
rename rect paint_rect
proc rect {layer x1 y1 x2 y2} {
    if {$::flip} { lassign [list [expr {-$y1}] [expr {-$y2}]] y1 y2 }
    paint_rect $layer $x1 $y1 $x2 $y2
}

proc label_here {name layer x y} {
    label_at $name $layer $x [expr {$::flip ? -$y : $y}]
}

# ------------------------------------------------------------------------------
# Tracks and risers
# ------------------------------------------------------------------------------
# ::span holds {net y} -> {x1 x2 width} for every metal2 track; stubs and
# risers widen it, and draw_tracks paints it.
proc tracks {nets ybase pitch} {
    set ys {}
    set y [expr {$ybase + $pitch / 2.0 + 0.2}]
    foreach net $nets {
        dict set ys $net $y
        set y [expr {$y + $pitch}]
    }
    return $ys
}

proc reach {net y x width} {
    set key [list $net $y]
    if {[info exists ::span($key)]} {
        lassign $::span($key) x1 x2 w
        set ::span($key) [list [expr {min($x1, $x)}] [expr {max($x2, $x)}] [expr {max($w, $width)}]]
    } else {
        set ::span($key) [list $x $x $width]
    }
}

# device terminal on metal1 onto its track
proc stub {ys net x yterm} {
    set y [dict get $ys $net]
    set end [expr {$y > $yterm ? $y + 0.16 : $y - 0.16}]
    wire m1 $x $yterm $x $end 0.26
    square via1 $x $y 0.26
    reach $net $y $x 0.26
}

# MIM plate wire on metal4 onto its track, with a metal2 pad for the via.
# Two wires of one net that come up side by side between array columns get
# their via pads joined.
proc plate {ys net x yterm} {
    set y [dict get $ys $net]
    wire m4 $x $yterm $x $y 0.5
    rect m2 [expr {$x - 0.3}] [expr {$y - 0.25}] [expr {$x + 0.3}] [expr {$y + 0.25}]
    vias $x $y 2 4
    if {[info exists ::span([list $net $y])]} {
        lassign $::span([list $net $y]) x1 x2
        foreach xo [list $x1 $x2] {
            if {abs($xo - $x) > 0 && abs($xo - $x) < 1.5} {
                rect m3 $xo [expr {$y - 0.3}] $x [expr {$y + 0.3}]
                rect m4 $xo [expr {$y - 0.3}] $x [expr {$y + 0.3}]
            }
        }
    }
    reach $net $y $x 0.26
}

# metal3 riser at x joining the net's tracks at the heights in ys
proc riser {net x ys {from {}} {to {}}} {
    set ys [lsort -real $ys]
    foreach y $ys {
        rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
        square via2 $x $y 0.28
        square m3 $x $y 0.40
        reach $net $y $x [expr {[info exists ::span([list $net $y])] ? [lindex $::span([list $net $y]) 2] : 0.26}]
    }
    set y1 [expr {$from eq {} ? [lindex $ys 0] : $from}]
    set y2 [expr {$to eq {} ? [lindex $ys end] : $to}]
    wire m3 $x $y1 $x $y2 0.3
}

proc draw_tracks {} {
    foreach key [array names ::span] {
        lassign $key net y
        lassign $::span($key) x1 x2 width
        wire m2 [expr {$x1 - 0.2}] $y [expr {$x2 + 0.2}] $y $width
    }
    array unset ::span
}

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------
set arm_size      30.90
set leg_size      30.97
set unit_l        12.265
set arm_cols      12
set leg_cols      9
set arm_x         2.0
set switch_y      5.15
set driver_pitch  1.3
set bits          {5 4 3 2 1 0}

proc array_width  {cols size} { expr {($cols - 1) * ($size + 3.0) + $size + 3.72} }
proc array_height {size} { expr {3 * ($size + 1.7) + $size + 3.72} }

set leg_x          [expr {$arm_x + [array_width $arm_cols $arm_size] + 4.0}]
set driver_risers  [expr {$leg_x + [array_width $leg_cols $leg_size] + 4.5}]
set driver_x       [expr {$driver_risers + 20 * 0.7 + 2.0}]
set ladder_x       [expr {$driver_x + 12 * $driver_pitch + 4.0}]
set ladder_risers  [expr {$ladder_x + 22.0}]
set switch_x       [expr {$ladder_risers + 8 * 0.7}]
set qsp_x          [expr {$ladder_x + 49.0}]
set qsn_x          [expr {$qsp_x + 2.0}]

# gate tracks centred on the centre line, shared by both switch rows
set gate_nets {vss p5 p4 p3 p2 p1 p0 pb5 pb4 pb3 pb2 pb1 pb0 ps5 ps4 ps3 ps2 ps1 ps0 vdd}
set gate_y [tracks $gate_nets [expr {-([llength $gate_nets] - 1) * 0.21 - 0.41}] $track_pitch]

# ------------------------------------------------------------------------------
# MIM arrays
# ------------------------------------------------------------------------------
# Arm j has two units side by side and leg j one; the ip ladder's units take
# the upper inner row and the in ladder's the lower one, in the same columns.
proc node {side j} {
    if {$j == 5} { return [expr {$side eq "a" ? "ip" : "in"}] }
    return $side$j
}

set arm_units {}
set column 1
foreach j {5 4 3 2 1} {
    foreach k {0 1} {
        foreach {side row} {a 2 b 1} {
            lappend arm_units [list $column $row [node $side $j] $side[expr {$j - 1}]]
        }
        incr column
    }
}
set leg_units {}
set column 1
foreach j {5 4 3 2 1 0 t} {
    foreach {side row} {a 2 b 1} {
        set top [expr {$j eq "t" ? "${side}0" : [node $side $j]}]
        lappend leg_units [list $column $row $top ${side}l$j]
    }
    incr column
}

load gopiq_phasetrim
set arms [mim_array $arm_x [expr {-[array_height $arm_size] / 2.0}] $arm_size $arm_cols 4 $arm_units "" 1]
set legs [mim_array $leg_x [expr {-[array_height $leg_size] / 2.0}] $leg_size $leg_cols 4 $leg_units "" 1]
set array_top [expr {[array_height $leg_size] / 2.0}]

# ------------------------------------------------------------------------------
# Ladder
# ------------------------------------------------------------------------------
# Drawn in the ip ladder's frame, with `names` giving the nets of the ladder
# being drawn; hi is the summing node that a high code bit steers into and lo
# the other. `plates` holds the array's plate wires on this ladder's side as
# {net x distance}, distance measured from the centre line.
proc ladder {names plates} {
    global array_top unit_l ladder_x ladder_risers switch_x switch_y bits qsn_x
    set n $names

    # Array channel. Its tracks are thin and put a leg node between every two
    # arm nodes, so that the arms, whose two units already couple across the
    # column gap between them, pick up no more coupling along the block.
    set order {}
    foreach net {vss ip l5 4 l4 3 l3 2 l2 1 l1 0 l0 lt} { lappend order [dict get $n $net] }
    set ca [tracks $order [expr {$array_top + 0.05}] $::cap_pitch]
    foreach wire $plates {
        lassign $wire net x y
        plate $ca $net $x $y
    }
    reach [dict get $n ip] [dict get $ca [dict get $n ip]] 0.2 0.26

    # dummy rings tied to vss from the strip of their upper left unit
    foreach {x0 size} [list $::arm_x $::arm_size $::leg_x $::leg_size] {
        set edge [expr {[array_height $size] / 2.0}]
        wire m4 [expr {$x0 + 0.46}] [expr {$edge - 2.1}] [expr {$x0 + 0.46}] $edge 0.48
        plate $ca vss [expr {$x0 + 0.46}] $edge
    }

    # resistor row under the channel, node heads up: legs of four units and
    # arms of two, a dummy at each end
    set body [expr {$unit_l + 4.16}]
    set y0 [expr {$array_top - $body}]
    set row {vss}
    foreach j $bits {
        lappend row $j - - l$j
        if {$j > 0} { lappend row $j [expr {$j - 1}] }
    }
    lappend row 0 - - lt vss
    set x $ladder_x
    foreach head $row {
        resistor $x $y0 $unit_l $head - 1
        set xc [expr {$x + 0.175}]
        if {$head ne "-"} { stub $ca [dict get $n $head] $xc [expr {$array_top - 0.025}] }
        if {$head eq "vss"} { rect m1 [expr {$xc - 0.13}] [expr {$y0 + 0.025}] [expr {$xc + 0.13}] [expr {$array_top - 0.025}] }
        set x [expr {$x + 1.2}]
    }

    # joints: units 1-2 and 3-4 of a leg at the bottom, 2-3 at the top
    set x [expr {$ladder_x + 1.2}]
    foreach j [concat $bits t] {
        foreach {k side} {0 bottom 1 top 2 bottom} { joint [expr {$x + $k * 1.2}] $y0 $side }
        set x [expr {$x + 4.8}]
        if {$j ne "t" && $j > 0} {
            joint $x $y0 bottom
            set x [expr {$x + 2.4}]
        }
    }

    # switches, one strip each, gates down to the centre line; the pairs turn
    # about so that hi only meets hi and lo only meets lo
    set items {tap}
    foreach j $bits {
        if {$j % 2} {
            lappend items [list pb$j lo l$j] [list ps$j l$j hi]
        } else {
            lappend items [list ps$j hi l$j] [list pb$j l$j lo]
        }
    }
    lappend items {vdd lo lt} tap
    set x $switch_x
    set up {}
    set ::switch_gates {}
    foreach item $items {
        if {$item eq "tap"} {
            set d [tap n $x $switch_y vss 1]
        } else {
            lassign $item gate c1 c2
            set d [mos n $x $switch_y 4 0.15 [list $gate] [list [dict get $n $c1] [dict get $n $c2]] 1]
            lassign [lindex [dict get $d down] 0] net gx gy
            wire m1 $gx $gy $gx 0 0.26
            lappend ::switch_gates [list $gate $gx]
        }
        lappend up {*}[dict get $d up]
        set x [expr {$x + [dict get $d width] + $::device_gap}]
    }
    # switch channel, with vss between the summing nodes to keep them apart
    set order {}
    foreach net {l5 l4 l3 l2 l1 l0 lt lo vss hi} { lappend order [dict get $n $net] }
    set cs [tracks $order [expr {$switch_y + 4.3}] $::track_pitch]
    foreach s $up { stub $cs {*}$s }
    foreach net {hi lo} {
        set net [dict get $n $net]
        reach $net [dict get $cs $net] [expr {$qsn_x + 0.3}] 0.26
    }

    # risers from the switch channel up to the array channel
    set x $ladder_risers
    foreach net {l5 l4 l3 l2 l1 l0 lt} {
        set net [dict get $n $net]
        riser $net $x [list [dict get $cs $net] [dict get $ca $net]]
        set x [expr {$x + 0.7}]
    }
    riser vss $x [list [dict get $cs vss] [dict get $ca vss]] 0
    set ::vss_x $x

    draw_tracks
    label_here [dict get $n ip] m2 0.3 [dict get $ca [dict get $n ip]]
    return [list $ca $cs]
}

# metal1 joint between the heads of two neighbouring units
proc joint {x y0 side} {
    set xc [expr {$x + 0.175}]
    set ya [expr {$side eq "bottom" ? $y0 + 0.6 : $::array_top - 1.2}]
    rect m1 [expr {$xc - 0.13}] $ya [expr {$xc + 1.33}] [expr {$ya + 0.6}]
}

# plate wires of one side, as distances from the centre line
proc plates {side} {
    set out {}
    foreach array [list $::arms $::legs] {
        foreach wire [dict get $array $side] {
            lassign $wire net x y
            lappend out [list $net $x [expr {abs($y)}]]
        }
    }
    return $out
}

proc names {side} {
    set n [dict create vss vss vdd vdd - -]
    dict set n ip [node $side 5]
    dict set n 5 [node $side 5]
    foreach j {4 3 2 1 0} { dict set n $j $side$j }
    foreach j {5 4 3 2 1 0 t} { dict set n l$j ${side}l$j }
    dict set n hi [expr {$side eq "a" ? "qsp" : "qsn"}]
    dict set n lo [expr {$side eq "a" ? "qsn" : "qsp"}]
    return $n
}

set flip 0
lassign [ladder [names a] [plates up]] ca_a cs_a
set flip 1
lassign [ladder [names b] [plates down]] ca_b cs_b
set flip 0
set top [expr {[dict get $ca_a alt] + 0.65}]
set bottom [expr {-$top}]

# ------------------------------------------------------------------------------
# Drivers
# ------------------------------------------------------------------------------
# Two inverters a bit, one strip each: the n row above the gate tracks and
# the p row below them, shifted by half a pitch so that the n gate stubs pass
# between the p contact stubs. Every net rises on its own metal3 riser at the
# left.
set p_y [expr {-$switch_y - 0.49}]
set n_items {}
set p_items {}
foreach j $bits {
    lappend n_items [list p$j vss pb$j] [list pb$j vss ps$j]
    lappend p_items [list p$j vdd pb$j] [list pb$j vdd ps$j]
}
foreach {kind items x0 y0 w} [list n $n_items $driver_x $switch_y 0.42 p $p_items [expr {$driver_x - 0.65}] $p_y 0.84] {
    set up_$kind {}
    set down_$kind {}
    set x $x0
    foreach item $items {
        lassign $item gate c1 c2
        set d [mos $kind $x $y0 $w 0.15 [list $gate] [list $c1 $c2] 1]
        lappend up_$kind {*}[dict get $d up]
        lappend down_$kind {*}[dict get $d down]
        set x [expr {$x + $driver_pitch}]
    }
}

# taps at both ends of each row
set row_end [expr {$driver_x + 12 * $driver_pitch}]
foreach {kind tx ty net dir} [list n [expr {$driver_x - 2.2}] $switch_y vss down \
                                   n [expr {$row_end + 0.3}] $switch_y vss down \
                                   p [expr {$driver_x - 1.51}] $p_y vdd up \
                                   p [expr {$row_end - 0.65}] $p_y vdd up] {
    set d [tap $kind $tx $ty $net 1 $dir]
    lappend ${dir}_$kind {*}[dict get $d $dir]
}
rect nwell [expr {$driver_x - 1.75}] [expr {$p_y - 0.35}] $row_end [expr {$p_y + 0.84 + 0.35}]

set dn_nets {vss pb5 pb4 pb3 pb2 pb1 pb0 ps5 ps4 ps3 ps2 ps1 ps0}
set dn_y [tracks $dn_nets [expr {$switch_y + 0.42 + 0.3}] $track_pitch]
set dp_nets {pb0 pb1 pb2 pb3 pb4 pb5 p0 p1 p2 p3 p4 p5}
set dp_y [tracks $dp_nets [expr {$p_y - 0.85 - 2 * 0.41 - ([llength $dp_nets] - 1) * 0.42}] $track_pitch]
foreach s $up_n   { stub $dn_y {*}$s }
foreach s $down_n { stub $gate_y {*}$s }
foreach s $up_p   { stub $gate_y {*}$s }
foreach s $down_p { stub $dp_y {*}$s }

# switch gates onto their tracks
foreach g $switch_gates {
    lassign $g net x
    square via1 $x [dict get $gate_y $net] 0.26
    reach $net [dict get $gate_y $net] $x 0.26
}

# driver risers; codes and vdd run on to the bottom edge
set x $driver_risers
foreach j $bits {
    riser p$j $x [list [dict get $gate_y p$j] [dict get $dp_y p$j]] $bottom
    label_at p$j m3 $x [expr {$bottom + 0.3}]
    set x [expr {$x + 0.7}]
}
foreach j $bits {
    riser pb$j $x [list [dict get $gate_y pb$j] [dict get $dn_y pb$j] [dict get $dp_y pb$j]]
    set x [expr {$x + 0.7}]
}
foreach j $bits {
    riser ps$j $x [list [dict get $gate_y ps$j] [dict get $dn_y ps$j]]
    set x [expr {$x + 0.7}]
}
riser vss $x [list [dict get $gate_y vss] [dict get $dn_y vss]]
set x [expr {$x + 0.7}]
riser vdd $x [list [dict get $gate_y vdd]] $bottom
label_at vdd m3 $x [expr {$bottom + 0.3}]

# vss joins the ladders' riser on the gate tracks and leaves at the bottom
riser vss $vss_x [list [dict get $gate_y vss]] $bottom [expr {-[dict get $ca_b vss]}]
label_at vss m3 $vss_x [expr {$bottom + 0.3}]

# ------------------------------------------------------------------------------
# Summing nodes
# ------------------------------------------------------------------------------
# Each ladder's hi and lo tracks hold the opposite nodes, so qsp and qsn cross
# the centre line on risers of the same length at the right edge.
riser qsp $qsp_x [list [dict get $cs_a qsp] [expr {-[dict get $cs_b qsp]}]]
riser qsn $qsn_x [list [dict get $cs_a qsn] [expr {-[dict get $cs_b qsn]}]]
label_at qsp m3 $qsp_x 0
label_at qsn m3 $qsn_x 0

draw_tracks

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
gds write gopiq_phasetrim.gds
quit -noprompt
