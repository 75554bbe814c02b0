# ==============================================================================
# gopiq_gaintrim.tcl  Layout of the gain trim network
# ==============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       layout/gopiq_gaintrim.tcl
# The cell is a mirror image about one vertical centre line: the ma side of
# every arm, shunt and bank branch to the left, the mb side to the right. The
# bank row runs along the top edge on the centre line, its switches are
# stacked on the centre line below it, each centred on it, and the switch
# drivers sit at the bottom edge, where the codes and supplies leave. The arm
# rows of each half stand beside this column, and inp, inn, outp and outn
# leave them at the top edge.
# Horizontal tracks run on metal2 and vertical risers on metal3, so that
# they cross without meeting.

source [file join [file dirname [info script]] primitives.tcl]
load gopiq_gaintrim

# ------------------------------------------------------------------------------
# Wiring helpers
# ------------------------------------------------------------------------------
# Metal2 tracks are collected as net -> y -> x list and drawn at the end, so
# that every stub and riser on a track widens it.
proc attach {net y x} {
    if {[info exists ::spans($net)] && [dict exists $::spans($net) $y]} {
        dict lappend ::spans($net) $y $x
    } else {
        dict set ::spans($net) $y [list $x]
    }
}

# metal1 stub from a terminal at yterm to the track at y, with its via1
proc stub {net x yterm y} {
    set end [expr {$y > $yterm ? $y + 0.16 : $y - 0.16}]
    wire m1 $x $yterm $x $end 0.26
    square via1 $x $y 0.26
    attach $net $y $x
}

# via2 from a track at y onto a metal3 riser at x
proc drop {net x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    square via2 $x $y 0.28
    square m3 $x $y 0.40
    attach $net $y $x
}

# metal3 riser from y1 to y2 with a via2 onto each listed track
proc riser {net x y1 y2 {tracks {}}} {
    wire m3 $x $y1 $x $y2 0.4
    foreach y $tracks { drop $net $x $y }
}

proc draw_tracks {} {
    foreach net [array names ::spans] {
        dict for {y xs} $::spans($net) {
            set x1 [tcl::mathfunc::min {*}$xs]
            set x2 [tcl::mathfunc::max {*}$xs]
            wire m2 [expr {$x1 - 0.2}] $y [expr {$x2 + 0.2}] $y 0.26
        }
    }
}

# ------------------------------------------------------------------------------
# Resistor rows
# ------------------------------------------------------------------------------
# A slot is {x w l top bottom}; a row is aligned at its bottom (align bottom,
# y = lower edge) or at its top (align top, y = upper edge). Neighbours whose
# heads share a net are joined by metal1 across the gap between them.
# Dummies carry vss on both heads, joined by a metal1 strap over the body.
# Returns the heads as {net x y} lists, top heads then bottom heads.
proc resistor_row {slots align y} {
    set tops {}
    set bottoms {}
    set placed {}
    foreach slot $slots {
        lassign $slot x w l top bottom
        set height [expr {$l + 4.16}]
        set y0 [expr {$align eq "bottom" ? $y : $y - $height}]
        poly_resistor $x $y0 $w $l $top $bottom 1
        if {$top eq "vss" && $bottom eq "vss"} {
            set strap [expr {min($w - 0.09, 1.0) / 2.0}]
            set xm [expr {$x + $w / 2.0}]
            rect m1 [expr {$xm - $strap}] [expr {$y0 + 0.025}] [expr {$xm + $strap}] [expr {$y0 + $height - 0.025}]
        }
        lappend placed [list $x $w $y0 [expr {$y0 + $height}] $top $bottom]
        lappend tops [list $top [expr {$x + $w / 2.0}] [expr {$y0 + $height - 0.025}]]
        lappend bottoms [list $bottom [expr {$x + $w / 2.0}] [expr {$y0 + 0.025}]]
    }
    set placed [lsort -real -index 0 $placed]
    for {set i 0} {$i + 1 < [llength $placed]} {incr i} {
        lassign [lindex $placed $i] xa wa ya0 ya1 ta ba
        lassign [lindex $placed [expr {$i + 1}]] xb wb yb0 yb1 tb bb
        set x1 [expr {$xa + $wa - 0.045}]
        set x2 [expr {$xb + 0.045}]
        if {$x2 - $x1 > 1.0} { continue }
        if {$ta eq $tb && $ta ne "vss"} {
            rect m1 $x1 [expr {max($ya1, $yb1) - 2.135}] $x2 [expr {min($ya1, $yb1) - 0.025}]
        }
        if {$ba eq $bb && $ba ne "vss"} {
            rect m1 $x1 [expr {max($ya0, $yb0) + 0.025}] $x2 [expr {min($ya0, $yb0) + 2.135}]
        }
    }
    return [list $tops $bottoms]
}

# Slots of one half, listed from the centre line outward as {w l top bottom}
# with a-side names, and their mirror images with b-side names. `start` is the
# distance of the first slot's inner edge from the centre line.
proc mirrored {items start gap names} {
    set slots {}
    set d $start
    foreach item $items {
        lassign $item w l top bottom
        set left [expr {$::xc - $d - $w}]
        set right [expr {$::xc + $d}]
        lappend slots [list $left $w $l $top $bottom]
        lappend slots [list $right $w $l [string map $names $top] [string map $names $bottom]]
        set d [expr {$d + $w + $gap}]
    }
    return $slots
}

# heads of one net, from a list returned by resistor_row
proc heads {list net} {
    set found {}
    foreach head $list {
        if {[lindex $head 0] eq $net} { lappend found [lrange $head 1 2] }
    }
    return $found
}

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------
set xc        48.0
set res_gap   0.85
set arm_start 15.0
set arm_width 5.73

# a-side nets and their b-side images
set names {ma mb inp inn outn outp moa mob n5a n5b n4a n4b n3a n3b n2a n2b n1a n1b n0a n0b}

# switches bottom-up: bit, fingers, finger width; the two upper bits reach
# their resistors on metal3 risers at these offsets from the centre line
set switches {
    0 1  3.175
    1 3  2.115
    2 3  4.235
    3 5  5.08
    4 11 4.62
    5 21 4.84
}
set riser_n {4 7.0 5 6.2}

# drivers: each bit's offset from the centre line, the offset of its gate
# riser in the switch column, and its fan track
set drivers {
    5 -11.6 -0.8 8.5
    4  -8.4 -1.6 8.95
    3  -5.2 -2.4 9.4
    2   3.3  2.4 9.85
    1   6.5  1.6 10.3
    0   9.7  0.8 10.75
}
set y_gate_n    1.0
set y_gate_b    1.42
set y_nrow      2.4
set y_vss       3.3
set y_mid       {s 3.8 b 4.3 g 4.8}
set y_prow      5.8
set y_vdd       7.1
set y_top       {b 7.52 s 7.94}
set y_switch0   12.0

# ------------------------------------------------------------------------------
# Switch drivers
# ------------------------------------------------------------------------------
# Two inverters a bit, each device in its own strip: a row of n strips, a row
# of p strips in one nwell, gates and contacts on metal2 tracks between them,
# and three metal3 risers a bit (g down to the edge, b across the rows, s up
# to its fan track). The bits leave a gap on the centre line, where the fan
# tracks hand each s over to its riser in the switch column.
set riser_s {}
set offsets [lmap {bit offset column fan} $drivers {set offset}]
set x_left  [expr {$xc + [tcl::mathfunc::min {*}$offsets] - 0.86}]
set x_right [expr {$xc + [tcl::mathfunc::max {*}$offsets] + 1.91 + 0.45}]
foreach tx [list $x_left $x_right] {
    tap n $tx $y_nrow vss 1
    stub vss [expr {$tx + 0.205}] [expr {$y_nrow + 0.06}] $y_vss
    tap p $tx $y_prow vdd 1
    stub vdd [expr {$tx + 0.205}] [expr {$y_prow + 0.06}] $y_vdd
}
foreach {bit offset column fan} $drivers {
    set x [expr {$xc + $offset}]
    set xb [expr {$x + 1.18}]
    set gx [expr {$x + 0.3}]
    set bx [expr {$x + 1.1}]
    set sx [expr {$x + 1.9}]
    mos n $x $y_nrow 0.42 0.15 [list g$bit] [list b$bit vss] 1
    mos n $xb $y_nrow 0.42 0.15 [list b$bit] [list vss s$bit] 1
    mos p $x $y_prow 0.84 0.15 [list g$bit] [list b$bit vdd] 1
    mos p $xb $y_prow 0.84 0.15 [list b$bit] [list vdd s$bit] 1

    # gates below the n row
    stub g$bit [expr {$x + 0.365}] [expr {$y_nrow - 0.29}] $y_gate_n
    stub b$bit [expr {$xb + 0.365}] [expr {$y_nrow - 0.29}] $y_gate_b
    # n contacts and p gates between the rows
    set top_n [expr {$y_nrow + 0.42 - 0.29}]
    stub b$bit [expr {$x + 0.145}] $top_n [dict get $y_mid b]
    stub vss [expr {$x + 0.585}] $top_n $y_vss
    stub vss [expr {$xb + 0.145}] $top_n $y_vss
    stub s$bit [expr {$xb + 0.585}] $top_n [dict get $y_mid s]
    stub g$bit [expr {$x + 0.365}] [expr {$y_prow - 0.29}] [dict get $y_mid g]
    stub b$bit [expr {$xb + 0.365}] [expr {$y_prow - 0.29}] [dict get $y_mid b]
    # p contacts above the p row
    set top_p [expr {$y_prow + 0.84 - 0.29}]
    stub b$bit [expr {$x + 0.145}] $top_p [dict get $y_top b]
    stub vdd [expr {$x + 0.585}] $top_p $y_vdd
    stub vdd [expr {$xb + 0.145}] $top_p $y_vdd
    stub s$bit [expr {$xb + 0.585}] $top_p [dict get $y_top s]

    riser g$bit $gx 0 [dict get $y_mid g] [list $y_gate_n [dict get $y_mid g]]
    riser b$bit $bx $y_gate_b [dict get $y_top b] [list $y_gate_b [dict get $y_mid b] [dict get $y_top b]]
    riser s$bit $sx [dict get $y_mid s] $fan [list [dict get $y_mid s] [dict get $y_top s] $fan]
    set rx [expr {$xc + $column}]
    drop s$bit $rx $fan
    dict set riser_s $bit [list $rx $fan]
    label_at g$bit m3 $gx 0.2
}
rect nwell [expr {$x_left - 0.5}] [expr {$y_prow - 0.35}] [expr {$x_right + 0.91}] [expr {$y_prow + 0.84 + 0.35}]

# vdd to the bottom edge beside the drivers
set vdd_x [expr {$x_right + 1.2}]
riser vdd $vdd_x 0 $y_vdd [list $y_vdd]
label_at vdd m3 $vdd_x 0.2

# ------------------------------------------------------------------------------
# Bank switches
# ------------------------------------------------------------------------------
# Each switch is one strip with an odd number of fingers centred on the centre
# line, so that its a and b contacts are mirror images. The a contacts take
# the lower track above the strip, the b contacts the upper one, and each
# track runs out to its own side. Body taps at both ends join vss on the
# centre riser; the gate risers run beside it.
set y $y_switch0
set switch_tracks {}
foreach {bit fingers w} $switches {
    set width [expr {$fingers * 0.44 + 0.29}]
    set x [expr {$xc - $width / 2.0}]
    set gates [lrepeat $fingers s$bit]
    set contacts {}
    for {set k 0} {$k <= $fingers} {incr k} { lappend contacts [expr {$k % 2 ? "n${bit}b" : "n${bit}a"}] }
    set device [mos n $x $y $w 0.15 $gates $contacts 1]
    set ya [expr {$y + $w + 0.25}]
    set yb [expr {$ya + 0.42}]
    foreach terminal [dict get $device up] {
        lassign $terminal net cx cy
        stub $net $cx $cy [expr {$net eq "n${bit}a" ? $ya : $yb}]
    }
    dict set switch_tracks $bit [list $ya $yb]

    # gate on metal2 to its riser beside the centre line
    set yg [expr {$y - 0.435}]
    wire m1 $xc [expr {$yg - 0.22}] $xc [expr {$yg + 0.22}] 0.26
    square via1 $xc $yg 0.26
    attach s$bit $yg $xc
    lassign [dict get $riser_s $bit] rx fan
    drop s$bit $rx $yg
    riser s$bit $rx $fan $yg

    # body taps
    set yt [expr {$y + 0.205}]
    foreach tx [list [expr {$x - 0.86}] [expr {$x + $width + 0.45}]] {
        tap n $tx $y vss 1
        wire m1 [expr {$tx + 0.205}] [expr {$yt - 0.2}] [expr {$tx + 0.205}] [expr {$yt + 0.2}] 0.26
        square via1 [expr {$tx + 0.205}] $yt 0.26
        attach vss $yt [expr {$tx + 0.205}]
    }
    drop vss $xc $yt
    set y [expr {$yb + 1.0}]
}
set y_switch_top [expr {$y - 1.0}]

# ------------------------------------------------------------------------------
# Bank resistors
# ------------------------------------------------------------------------------
# The 1p41 halves of the two upper bits sit on the centre line above the
# switches, the 0p35 halves of the four lower bits outside them, each group
# between dummies of its own width and of its neighbour's length. The row is
# aligned at its top, where every branch starts on ma, so that the ma stubs
# are equal; the long halves hang down beside the switches, and each lower
# bit's a and b nodes drop on metal1 straight onto its switch's tracks.
set bank_wide {
    {1.41 4.37  ma  n5a}
    {1.41 9.945 ma  n4a}
    {1.41 9.945 vss vss}
}
set bank_narrow {
    {0.35 4.195  vss vss}
    {0.35 4.195  ma  n3a}
    {0.35 9.36   ma  n2a}
    {0.35 19.685 ma  n1a}
    {0.35 40.335 ma  n0a}
    {0.35 40.335 vss vss}
}
set narrow_start [expr {$res_gap / 2.0 + 3 * 1.41 + 3 * $res_gap}]
set bank_slots [concat [mirrored $bank_wide [expr {$res_gap / 2.0}] $res_gap $names] \
                       [mirrored $bank_narrow $narrow_start $res_gap $names]]
# the tallest 1p41 half clears the top switch's tracks by 1.5 um
set y_bank_top [expr {$y_switch_top + 1.5 + 9.945 + 4.16}]
set y_bank_ma  [expr {$y_bank_top + 0.5}]
set y_bank_vss [expr {$y_bank_top + 0.92}]
set y_mfix     [expr {$y_bank_top + 1.34}]
set y_edge     [expr {$y_mfix + 0.5}]
lassign [resistor_row $bank_slots top $y_bank_top] bank_tops bank_bottoms

foreach side {a b} {
    set sign [expr {$side eq "a" ? -1 : 1}]
    set m [expr {$side eq "a" ? "ma" : "mb"}]
    foreach head [heads $bank_tops $m] { stub $m {*}$head $y_bank_ma }
    foreach bit {5 4 3 2 1 0} {
        set net n$bit$side
        lassign [dict get $switch_tracks $bit] ya yb
        set ys [expr {$side eq "a" ? $ya : $yb}]
        lassign [lindex [heads $bank_bottoms $net] 0] hx hy
        if {[dict exists $riser_n $bit]} {
            set yn [expr {$hy - 0.525}]
            stub $net $hx $hy $yn
            set rx [expr {$xc + $sign * [dict get $riser_n $bit]}]
            riser $net $rx $ys $yn [list $ys $yn]
        } else {
            stub $net $hx $hy $ys
        }
    }
}
foreach head [heads $bank_tops vss] { stub vss {*}$head $y_bank_vss }

# ------------------------------------------------------------------------------
# Arm rows
# ------------------------------------------------------------------------------
# Each half has two rows facing each other across a narrow gap, beside the
# centre column. The upper row holds, from the centre outward, the fixed
# shunt pair and the input arm pair; the lower row holds the two stages of
# the output arm, with moa along its lower edge. The heads facing the gap are
# ma in both rows at the shunt, and are joined across it, so that ma stays
# one short metal1 plate. The input arm keeps its short pair, so that the
# summing node carries the least poly, and its heads reach the edge on one
# narrow metal1 wire. The output arm's end leaves in the gap and rises over
# the upper row's dummy; the shunt's far heads meet on metal2 above the bank.
set arm_upper [lmap {l top bottom} {
    23.43  mfix ma
    23.43  mfix ma
    11.075 inp  ma
    11.075 inp  ma
    11.075 vss  vss
} {list $arm_width $l $top $bottom}]
set arm_lower [lmap {l top bottom} {
    25.23 ma   moa
    25.23 ma   moa
    25.23 outn moa
    25.23 outn moa
    25.23 vss  vss
} {list $arm_width $l $top $bottom}]
set arm_gap 1.0
set y_upper [expr {$y_edge - 0.6 - 23.43 - 4.16}]
set y_lower [expr {$y_upper - $arm_gap}]
set upper_slots [mirrored $arm_upper $arm_start $res_gap $names]
set lower_slots [mirrored $arm_lower $arm_start $res_gap $names]
lassign [resistor_row $upper_slots bottom $y_upper] upper_tops upper_bottoms
lassign [resistor_row $lower_slots top $y_lower] lower_tops lower_bottoms

# heads that share a net across the gap
foreach upper $upper_slots lower $lower_slots {
    lassign $upper x w l top bottom
    if {$bottom eq [lindex $lower 3]} {
        rect m1 [expr {$x + 0.045}] [expr {$y_lower - 0.5}] [expr {$x + $w - 0.045}] [expr {$y_upper + 0.5}]
    }
}
foreach head [heads $upper_tops mfix] { stub mfix {*}$head $y_mfix }

# inner nodes of the arms keep their schematic names in the extracted netlist
label_at mfix m2 $xc $y_mfix
foreach net {moa mob} {
    lassign [lindex [heads $lower_bottoms $net] 0] hx hy
    label_at $net m1 $hx [expr {$hy + 1.0}]
}

foreach side {a b} {
    set sign [expr {$side eq "a" ? -1 : 1}]
    set m   [expr {$side eq "a" ? "ma" : "mb"}]
    set in  [expr {$side eq "a" ? "inp" : "inn"}]
    set out [expr {$side eq "a" ? "outn" : "outp"}]

    # summing node straight up to the edge
    set xs [lmap head [heads $upper_tops $in] {lindex $head 0}]
    set xi [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set yi [lindex [lindex [heads $upper_tops $in] 0] 1]
    wire m1 $xi [expr {$yi - 0.5}] $xi $y_edge 0.5
    label_at $in m1 $xi [expr {$y_edge - 0.3}]

    # output arm end along the gap, then up over the dummy on metal3
    set yo [expr {$y_lower - 1.08}]
    set xs [lmap head [heads $lower_tops $out] {lindex $head 0}]
    foreach xh $xs {
        for {set k -1} {$k <= 1} {incr k} { square via1 [expr {$xh + $k}] $yo 0.26 }
    }
    set dummies [lsort -real [lmap head [heads $lower_tops vss] {lindex $head 0}]]
    set xd [lindex $dummies [expr {$sign < 0 ? "0" : "end"}]]
    set xnear [expr {$sign < 0 ? [tcl::mathfunc::max {*}$xs] : [tcl::mathfunc::min {*}$xs]}]
    wire m2 [expr {$xnear - $sign * 1.3}] $yo [expr {$xd + $sign * 0.3}] $yo 0.56
    square via2 $xd $yo 0.28
    wire m3 $xd [expr {$yo - 0.3}] $xd $y_edge 1.0
    label_at $out m3 $xd [expr {$y_edge - 0.3}]

    # midpoint up to the bank on metal3 from the shunt's ma plate
    set xm [expr {$xc + $sign * ($arm_start + $arm_width / 2.0)}]
    stack $xm [expr {$y_lower + $arm_gap / 2.0}] 1 3
    riser $m $xm [expr {$y_lower + $arm_gap / 2.0}] $y_bank_ma [list $y_bank_ma]

    # dummies to vss, beside the output riser
    lassign [lindex [heads $upper_tops vss] [expr {$side eq "a" ? 0 : 1}]] hx hy
    stub vss [expr {$hx + $sign * 1.5}] $hy $y_bank_vss
}

# vss from the bottom edge up the centre line
riser vss $xc 0 $y_bank_vss [list $y_vss $y_bank_vss]
label_at vss m3 $xc 0.2

draw_tracks

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
gds write gopiq_gaintrim.gds
quit -noprompt
