# ==============================================================================
# gopiq_signdet.tcl  Layout of the sign detector core
# ==============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       layout/gopiq_signdet.tcl
# Every cell is built bottom-up from rows of devices. Each row has a channel
# of metal2 tracks above it for the diffusion, resistor-head and cap-plate
# terminals and one below it for the gates, one track per net; nets that
# leave a channel go up and down on metal1 risers at the right of the cell,
# or on local metal3 risers beside their devices.

source [file join [file dirname [info script]] primitives.tcl]

# Sampling array, a mirror image about its centre line: the p units stacked
# in the left column, the n units in the right one, a dummy column at each
# side and a grounded metal4 shield between the halves. Driven plates leave
# at the bottom on metal3; the floating top plates of each half are joined
# by one straight metal4 wire that leaves at the top, 2 um off the centre
# line, and is the start of that side's float wire.
proc sampler_axis {x size} { expr {$x + 1.86 + 1.5 * ($size + 3.4) + $size / 2.0} }

proc sampler_array {x y0 size p1 p2 n1 n2 pnet nnet ring draw} {
    global float_offset
    set s $size
    set px [expr {$s + 3.4}]
    set py [expr {$s + 1.7}]
    set ox [expr {$x + 1.86}]
    set oy [expr {$y0 + 1.2}]
    set width [expr {3 * $px + $s + 3.72}]
    set height [expr {$py + $s + 2.4}]
    set ytop [expr {$y0 + $height}]
    set axis [sampler_axis $x $s]
    set ::driven_reach [expr {1.5 * $px + 1.0}]
    if {$draw} { set ::array_bottom $y0 }
    set down {}

    # active units: column, side (-1 left, +1 right), lower and upper plates
    foreach {c side lower upper} [list 1 -1 $p1 $p2 2 1 $n1 $n2] {
        set ux [expr {$ox + $c * $px}]
        set uy0 $oy
        set uy1 [expr {$oy + $py}]
        set xe [expr {$ux + $s / 2.0}]
        set xg [expr {$side < 0 ? $ux - 1.7 : $ux + $s + 1.7}]
        set xf [expr {$axis + $side * $float_offset}]
        if {$draw} {
            mim_unit $ux $uy0 $s none
            mim_unit $ux $uy1 $s none
            rect m3 [expr {$xe - 0.3}] $y0 [expr {$xe + 0.3}] [expr {$uy0 - 0.1}]
            # 0.3 wide, so that it keeps 1.34 um from the lower MIM (capm.11)
            wire m3 $xg $y0 $xg [expr {$uy1 + 2.0}] 0.3
            set edge [expr {$side < 0 ? $ux : $ux + $s}]
            rect m3 $xg [expr {$uy1 + 1.0}] $edge [expr {$uy1 + 2.0}]
            wire m4 $xf [expr {$uy0 + $s - 0.5}] $xf $ytop 0.4
        }
        lappend down [list $lower $xe $y0 m3] [list $upper $xg $y0 m3]
    }

    # dummy columns, plates shorted, tied down to the ring net
    foreach {c side} {0 left 3 right} {
        set ux [expr {$ox + $c * $px}]
        set rx [expr {$side eq "left" ? $ux - 1.40 : $ux + $s + 1.40}]
        if {$draw} {
            for {set r 0} {$r < 2} {incr r} {
                set uy [expr {$oy + $r * $py}]
                mim_unit $ux $uy $s $side
                if {$side eq "left"} {
                    rect m4 [expr {$ux - 1.2}] [expr {$uy + 1.0}] [expr {$ux + 1.0}] [expr {$uy + 2.0}]
                } else {
                    rect m4 [expr {$ux + $s - 1.0}] [expr {$uy + 1.0}] [expr {$ux + $s + 1.2}] [expr {$uy + 2.0}]
                }
            }
            rect m3 [expr {$ux + 1.0}] [expr {$oy + $s}] [expr {$ux + 2.0}] [expr {$oy + $py}]
            wire m4 $rx [expr {$oy - 0.14}] $rx $y0 0.48
        }
        lappend down [list $ring $rx $y0 m4]
    }

    if {$draw} { wire m4 $axis $y0 $axis $ytop 0.4 }
    lappend down [list $ring $axis $y0 m4]
    set up [list [list $pnet [expr {$axis - $float_offset}] $ytop m4] \
                 [list $nnet [expr {$axis + $float_offset}] $ytop m4]]
    return [list width $width height $height up $up down $down]
}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
# A row is {kind items}: kind n or p for transistors and taps, r for
# resistors, c for one MIM array. Items are placed left to right; {axis d}
# puts the next item d to the left of the sampler's centre line.
proc place_row {kind items x0 y0 draw} {
    global device_gap
    set x $x0
    set first {}
    set up {}
    set down {}
    set height 0
    foreach item $items {
        set args [lrange $item 1 end]
        switch [lindex $item 0] {
            gap  { set x [expr {$x + [lindex $args 0]}]; continue }
            axis { set x [expr {$::axis - [lindex $args 0]}]; continue }
        }
        if {$first eq {}} { set first $x }
        switch [lindex $item 0] {
            mos     { set d [mos $kind $x $y0 {*}[lrange $args 1 end] $draw] }
            tap     { set d [tap $kind $x $y0 [lindex $args 0] $draw {*}[lrange $args 1 end]] }
            res     { set d [resistor $x $y0 {*}[lrange $args 1 end] $draw] }
            caps    { set d [mim_array $x $y0 {*}$args $draw] }
            sampler { set d [sampler_array $x $y0 {*}$args $draw] }
        }
        set up   [concat $up [dict get $d up]]
        set down [concat $down [dict get $d down]]
        set height [expr {max($height, [dict get $d height])}]
        set x [expr {$x + [dict get $d width] + ($kind eq "r" ? 0.85 : $device_gap)}]
    }
    if {$draw && $kind eq "p"} {
        rect nwell [expr {$first - 0.5}] [expr {$y0 - 0.35}] [expr {$x - $device_gap + 0.5}] [expr {$y0 + $height + 0.35}]
    }
    return [list width [expr {$x - $x0}] up $up down $down height $height]
}

# ------------------------------------------------------------------------------
# Channels and risers
# ------------------------------------------------------------------------------
# ::tracks holds net -> {y {x1 x2 height}}; stubs are drawn at once, tracks
# and risers when the cell is closed. Nets earlier in `order` take the lower
# tracks.
proc channel {stubs ybase order pitch dir} {
    set ranked {}
    foreach net [stub_nets $stubs] {
        set rank [lsearch $order $net]
        lappend ranked [list [expr {$rank < 0 ? 1000 : $rank}] $net]
    }
    set ys {}
    set i 0
    set margin [expr {$pitch / 2.0 + 0.2}]
    foreach pair [lsort -integer -index 0 $ranked] {
        dict set ys [lindex $pair 1] [expr {$ybase + $margin + $i * $pitch}]
        incr i
    }

    set cap [expr {$pitch > 0.5}]
    set th [expr {$cap ? 0.5 : 0.26}]
    foreach stub $stubs {
        lassign $stub net x yterm
        set y [dict get $ys $net]
        if {$cap} {
            set layer [expr {[llength $stub] > 3 ? [lindex $stub 3] : "m4"}]
            wire $layer $x $yterm $x $y 0.5
            vias $x $y 2 [string index $layer 1]
        } else {
            set end [expr {$dir eq "up" ? $y + 0.16 : $y - 0.16}]
            wire m1 $x $yterm $x $end 0.26
            square via1 $x $y 0.26
        }
        if {[info exists ::tracks($net)] && [dict exists $::tracks($net) $y]} {
            lassign [dict get $::tracks($net) $y] x1 x2
            dict set ::tracks($net) $y [list [expr {min($x1, $x)}] [expr {max($x2, $x)}] $th]
        } else {
            dict set ::tracks($net) $y [list $x $x $th]
        }
    }
    return [expr {2 * $margin + ($i - 1) * $pitch}]
}

# Stubs of the floating nets get no channel track. With `record` set their
# pins are kept in ::pins for route_floating.
proc public {stubs {record ""}} {
    set kept {}
    foreach stub $stubs {
        lassign $stub net x y
        if {$net in $::private} {
            if {$record ne ""} { lappend ::pins($net) [list $x $y $record {*}[lrange $stub 3 end]] }
        } else {
            lappend kept $stub
        }
    }
    return $kept
}

proc stub_nets {stubs} {
    set nets {}
    foreach stub $stubs {
        if {[lindex $stub 0] ni $nets} { lappend nets [lindex $stub 0] }
    }
    return $nets
}

# Build the rows of the open cell from y = 0 up; returns {width top}
proc build_rows {rows order} {
    global track_pitch cap_pitch channel_gap
    set y 0.0
    set width 0
    foreach row $rows {
        lassign $row kind items
        set dry [place_row $kind $items 0 0 0]
        set pitch [expr {$kind eq "c" ? $cap_pitch : $track_pitch}]
        set clear [dict get {n 0.75 p 0.85 r 0.35 c 0.5} $kind]

        # channel below, the row, channel above
        set nd [llength [stub_nets [public [dict get $dry down]]]]
        set hd [expr {$nd ? 2 * ($pitch / 2.0 + 0.2) + ($nd - 1) * $pitch : 0}]
        set y0 [expr {$y + $hd + $clear}]
        set drawn [place_row $kind $items 0 $y0 1]
        set down [public [dict get $drawn down] down]
        set up [public [dict get $drawn up] up]
        if {$nd} { channel $down $y $order $pitch down }
        set width [expr {max($width, [dict get $drawn width])}]

        set ybase [expr {$y0 + [dict get $drawn height] + $clear - 0.45}]
        if {[llength $up]} {
            set ybase [expr {$ybase + [channel $up $ybase $order $pitch up]}]
        }
        set y [expr {$ybase + $channel_gap}]
    }
    return [list $width $y]
}

# Extend every track to its riser and draw the risers. Nets that use more
# than one track get risers of their own from x0, in `order` first; port
# nets go to the columns of `columns` {name width ...} placed after them,
# which run down to y = 0, or up to `top` for the nets in `outputs`.
# Returns the column positions, name -> x.
proc close_cell {x0 top ports outputs order columns} {
    global riser_pitch
    set inner {}
    foreach net [array names ::tracks] {
        if {[dict exists $::local $net]} { continue }
        if {![dict exists $ports $net] && [dict size $::tracks($net)] > 1} { lappend inner $net }
    }
    set ranked {}
    foreach net $inner {
        set rank [lsearch $order $net]
        lappend ranked [list [expr {$rank < 0 ? 1000 : $rank}] $net]
    }
    set x $x0
    set rxs {}
    foreach pair [lsort -integer -index 0 [lsort -index 1 $ranked]] {
        dict set rxs [lindex $pair 1] [list $x 0.26]
        set x [expr {$x + $riser_pitch}]
    }
    set x [expr {$x + 0.3}]
    set positions {}
    foreach {name width} $columns {
        set x [expr {$x + $width / 2.0}]
        dict set positions $name $x
        set x [expr {$x + $width / 2.0 + 0.2}]
    }
    dict for {net column} $ports {
        if {[dict exists $positions $column]} {
            dict set rxs $net [list [dict get $positions $column] [dict get $columns $column]]
        }
    }

    foreach net [lsort [array names ::tracks]] {
        set list $::tracks($net)
        set first [lindex [dict keys $list] 0]
        set ::probe($net) [list [lindex [dict get $list $first] 0] $first]
        set rx {}
        if {[dict exists $rxs $net]} { lassign [dict get $rxs $net] rx width }
        if {[dict exists $::local $net] && [dict size $list] > 1} {
            local_riser $net $list
            continue
        }
        dict for {ty span} $list {
            lassign $span a b th
            foreach region $::mirror {
                lassign $region xlo xhi ylo yhi
                if {$ty > $ylo && $ty < $yhi && $b > $xlo && $a < $xhi} {
                    set a [expr {min($a, $xlo)}]
                    set b [expr {max($b, $xhi)}]
                }
            }
            if {$rx ne {}} {
                set a [expr {min($a, $rx)}]
                set b [expr {max($b, $rx)}]
                square via1 $rx $ty 0.26
            }
            wire m2 [expr {$a - 0.2}] $ty [expr {$b + 0.2}] $ty $th
        }
        if {$rx eq {}} { continue }
        set ys [lsort -real [dict keys $list]]
        set ylo [expr {[lindex $ys 0] - 0.16}]
        set yhi [expr {[lindex $ys end] + 0.16}]
        if {[dict exists $ports $net]} {
            if {$net in $outputs} { set yhi $top } else { set ylo 0 }
        }
        wire m1 $rx $ylo $rx $yhi $width
    }
    return [list $x $positions]
}

# Local riser: one metal3 wire at a fixed offset from the cell's origin for
# local nets, with a via2 on each of the net's tracks; the tracks reach only
# as far as it.
proc local_riser {net list} {
    set rx [expr {$::local_origin + [dict get $::local $net]}]
    set ys {}
    dict for {ty span} $list {
        lassign $span a b th
        set a [expr {min($a, $rx)}]
        set b [expr {max($b, $rx)}]
        wire m2 [expr {$a - 0.2}] $ty [expr {$b + 0.2}] $ty $th
        rect m2 [expr {$rx - 0.185}] [expr {$ty - 0.14}] [expr {$rx + 0.185}] [expr {$ty + 0.14}]
        square via2 $rx $ty 0.28
        square m3 $rx $ty 0.40
        lappend ys $ty
    }
    set ys [lsort -real $ys]
    wire m3 $rx [lindex $ys 0] $rx [lindex $ys end] 0.3
}

# ------------------------------------------------------------------------------
# Floating plates
# ------------------------------------------------------------------------------
# Each floating net is one metal4 wire from its array pin straight up to its
# highest pin. A pin on the wire's own side joins it on metal2 at pad height.
# A pin on the other side crosses the other net's pin once: the left net on
# metal3 1.45 um above the vias, the right one on metal2 2.95 um above them.
# Channel tracks near the wires are stretched across both, so every track
# that crosses one crosses the other; below the array every track is
# stretched across the whole array for the driven plates.
proc route_floating {} {
    set ::mirror {}
    if {![array exists ::pins]} { return }
    set axis $::axis
    set top 0
    foreach net [array names ::pins] {
        foreach pin $::pins($net) {
            lassign $pin x y dir layer
            if {$layer eq "m4"} {
                set xv($net) $x
                set bottom $y
            } else {
                set top [expr {max($top, $y)}]
            }
        }
    }
    foreach net [array names ::pins] {
        set xf $xv($net)
        foreach pin $::pins($net) {
            lassign $pin x y dir layer
            if {$layer eq "m4"} { continue }
            # via1 goes on an m1 tongue over the device, clear of the mcon
            if {$dir eq "up"} {
                set yc [expr {$y - 0.22}]
                wire m1 $x [expr {$yc - 0.2}] $x [expr {$y + 0.33}] 0.26
            } else {
                set yc [expr {$y + 0.24}]
                wire m1 $x [expr {$y - 0.1}] $x [expr {$yc + 0.2}] 0.26
            }
            if {($x - $axis) * ($xf - $axis) > 0} {
                square via1 $x $yc 0.26
                wire m2 $x [expr {$yc - 0.2}] $x [expr {$yc + 0.2}] 0.26
                wire m2 $x $yc $xf $yc 0.26
                stack $xf $yc 2 4
            } elseif {$xf < $axis} {
                set yh [expr {$yc + 1.45}]
                stack $x $yc 1 3
                wire m3 $x $yc $x [expr {$yh + 0.15}] 0.3
                wire m3 $x $yh $xf $yh 0.3
                stack $xf $yh 3 4
            } else {
                set yh [expr {$yc + 2.95}]
                square via1 $x $yc 0.26
                wire m2 $x [expr {$yc - 0.2}] $x [expr {$yh + 0.13}] 0.26
                wire m2 $x $yh $xf $yh 0.26
                stack $xf $yh 2 4
            }
        }
        wire m4 $xf $bottom $xf [expr {$top + 0.3}] 0.4
    }
    set reach [expr {$::float_offset + 0.8}]
    lappend ::mirror [list [expr {$axis - $reach}] [expr {$axis + $reach}] $bottom [expr {$top + 0.3}]]

    # the driven plates, their switches and resistors below the array
    set reach $::driven_reach
    lappend ::mirror [list [expr {$axis - $reach}] [expr {$axis + $reach}] -1 $::array_bottom]
}

# ------------------------------------------------------------------------------
# Slice: one sampler and its comparator
# ------------------------------------------------------------------------------
# Nets carry their slice names: the comparator's inp is bn, inn is bp and
# its reference is vrefl; the sampler's reference is vrefa. The sampler's
# resistors and switches, its array, the reset switch and the input quad are
# mirror images about one centre line, so p and n see the same wiring and
# the floating plates bp and bn stay clear of the channels and columns. The
# latch rows and the storage caps are mirrored about the same line, with the
# cross-coupled pairs on it.

# evalb runs between the supply columns, clear of store, with a blank
# column at each side to keep its load down
set slice_columns {
    p1 0.26  p2 0.26  n1 0.26  n2 0.26
    track 0.26  share 0.26  storeb 0.26  vrefa 0.26  vbn 0.26  vrefl 0.26
    store 0.26  vss 1.0  blank1 0.6  evalb 0.26  blank2 0.6  vdd 1.0  out 0.26
}
set slice_rows {
    {r {{axis 1.975} {res rap2 13.3 ap2 p2} {res rap1 13.3 ap1 p1} {res ran1 13.3 an1 n1} {res ran2 13.3 an2 n2}}}
    {n {{axis 5.355} {tap vss down}
        {mos mtp2 1 0.15 {track} {ap2 tp2}} {mos msp2 0.5 0.15 {share} {tp2 mid}}
        {mos mtp1 1 0.15 {track} {ap1 tp1}} {mos msp1 0.5 0.15 {share} {tp1 mid}}
        {mos msn1 0.5 0.15 {share} {mid tn1}} {mos mtn1 1 0.15 {track} {tn1 an1}}
        {mos msn2 0.5 0.15 {share} {mid tn2}} {mos mtn2 1 0.15 {track} {tn2 an2}} {tap vss down}}}
    {c {{sampler 9.8 tp1 tp2 tn1 tn2 bp bn vss}}}
    {p {{axis 1.445} {tap vdd} {mos mq 2 0.15 {storeb storeb} {bp vrefa bn}} {tap vdd}}}
    {n {{axis 3.325} {tap vss} {mos d 4 0.5 {vss} {vss vss}} {mos m1x 4 0.5 {bn bp} {a1 t1 b1}} {mos d 4 0.5 {vss} {vss vss}}
        {mos m2x 4 0.5 {a1 b1} {a2 t2 b2}} {mos d 4 0.5 {vss} {vss vss}}}}
    {n {{axis 3.325} {tap vss} {mos d 4 0.5 {vss} {vss vss}} {mos m1y 4 0.5 {bp bn} {b1 t1 a1}} {mos d 4 0.5 {vss} {vss vss}}
        {mos m2y 4 0.5 {b1 a1} {b2 t2 a2}} {mos d 4 0.5 {vss} {vss vss}}}}
    {n {{axis 5.245} {tap vss} {mos mt1 3 1 {vbn vbn vbn} {t1 vss t1 vss}} {mos mt2 3 1 {vbn vbn vbn} {t2 vss t2 vss}}}}
    {r {{axis 1.975} {res r2a 26.4 vdd a2} {res r1a 26.4 vdd a1} {res r1b 26.4 vdd b1} {res r2b 26.4 vdd b2}}}
    {n {{axis 8.155} {tap vss down}
        {mos mrn2 1 0.15 {out} {vss nr}} {mos mrn1 1 0.15 {sab} {nr outb}} {mos mja 0.42 0.15 {sa} {sab vss}}
        {mos mca 0.42 0.15 {store} {vrefl la}} {mos mra 0.42 0.15 {evalb evalb} {xa vss sa}}
        {mos mna 1 0.15 {sb} {sa vss}} {mos mnb 1 0.15 {sa} {vss sb}}
        {mos mrb 0.42 0.15 {evalb evalb} {sb vss xb}} {mos mcb 0.42 0.15 {store} {lb vrefl}}
        {mos mjb 0.42 0.15 {sb} {vss sbb}} {mos mqn1 1 0.15 {sbb} {out nq}} {mos mqn2 1 0.15 {outb} {nq vss}}
        {tap vss down}}}
    {p {{axis 4.985} {tap vdd}
        {mos mrp2 1 0.15 {out} {vdd outb}} {mos mrp1 1 0.15 {sab} {outb vdd}} {mos mia 0.84 0.15 {sa} {vdd sab}}
        {mos mlt 2 0.15 {evalb evalb} {vdd tl vdd}}
        {mos mib 0.84 0.15 {sb} {sbb vdd}} {mos mqp1 1 0.15 {sbb} {vdd out}} {mos mqp2 1 0.15 {outb} {out vdd}}
        {tap vdd}}}
    {p {{axis 4.105} {tap vdd} {mos mpa 1 0.15 {sb} {sa xa}}
        {mos d 2 0.3 {vdd} {vdd vdd}} {mos mlx 2 0.3 {la lb} {xa tl xb}} {mos d 2 0.3 {vdd} {vdd vdd}}
        {mos mpb 1 0.15 {sa} {xb sb}} {tap vdd}}}
    {p {{axis 2.925} {tap vdd} {mos d 2 0.3 {vdd} {vdd vdd}} {mos mly 2 0.3 {lb la} {xb tl xa}} {mos d 2 0.3 {vdd} {vdd vdd}} {tap vdd}}}
    {c {{axis 23.36} {caps 8.5 4 3 {{1 1 la a2 left} {2 1 lb b2 right}} vss}}}
}
# p and n nets in mirror order, so each sees the same neighbours in a
# channel. sa and sb take the outer tracks, vss runs between store and evalb,
# and out, which runs to its column, stays off evalb.
set slice_order {
    p2 p1 n1 n2 ap2 ap1 tp2 tp1 mid
    sa xa la sab nr outb store vss evalb vrefl tl nq sbb lb xb sb out
    tn1 tn2 an1 an2 a1 b1 a2 b2 vdd
}

# Latch nets rise on metal3 beside the centre line, a side's nets to its side
set slice_local {
    tl 0.0  sa -1.0  sb 1.0  xa -2.0  xb 2.0  la -3.0  lb 3.0  sab -4.0  sbb 4.0  outb -5.0
}


# ------------------------------------------------------------------------------
# Clock generator
# ------------------------------------------------------------------------------
# Its columns copy the slice columns, so each phase leaves it exactly half
# way between the taps of the clock tree.
set clock_rows {
    {n {{tap vss}
        {mos mbn1 0.5 0.15 {clk} {clkb vss}} {mos mbn2 1 0.15 {clkb} {c vss}}
        {mos mdn1 0.42 1 {c} {d1 vss}} {mos mdn2 0.42 1 {d1} {d2 vss}}
        {mos mdn3 0.42 1 {d2} {d3 vss}} {mos mdn4 0.42 1 {d3} {d4 vss}}
        {mos mdn5 0.42 1 {d4} {d5 vss}} {mos mdn6 0.42 1 {d5} {d6 vss}}
        {mos mdn7 0.42 1 {d6} {d7 vss}} {mos mdn8 0.42 1 {d7} {d8 vss}} {tap vss}}}
    {n {{tap vss}
        {mos msn1 2 0.15 {c} {storeb ns}} {mos msn2 2 0.15 {d6} {ns vss}} {mos msn3 1 0.15 {storeb} {store vss}}
        {mos mtn1 1 0.15 {d4} {trackb nt}} {mos mtn2 1 0.15 {d6} {nt vss}} {mos mtn3 1 0.15 {trackb} {track vss}}
        {tap vss}
        {mos mxn1 0.5 0.15 {c} {shareb vss}} {mos mxn2 0.5 0.15 {d8} {shareb vss}}
        {mos mxn3 0.5 0.15 {shareb} {sharem vss}} {mos mxn4 1 0.15 {sharem} {share vss}}
        {mos men 2 0.15 {c} {evalb vss}} {tap vss}}}
    {p {{tap vdd}
        {mos mbp1 1 0.15 {clk} {clkb vdd}} {mos mbp2 2 0.15 {clkb} {c vdd}}
        {mos mdp1 0.84 1 {c} {d1 vdd}} {mos mdp2 0.84 1 {d1} {d2 vdd}}
        {mos mdp3 0.84 1 {d2} {d3 vdd}} {mos mdp4 0.84 1 {d3} {d4 vdd}}
        {mos mdp5 0.84 1 {d4} {d5 vdd}} {mos mdp6 0.84 1 {d5} {d6 vdd}}
        {mos mdp7 0.84 1 {d6} {d7 vdd}} {mos mdp8 0.84 1 {d7} {d8 vdd}} {tap vdd}}}
    {p {{tap vdd}
        {mos msp1 2 0.15 {c} {storeb vdd}} {mos msp2 2 0.15 {d6} {storeb vdd}} {mos msp3 2 0.15 {storeb} {store vdd}}
        {mos mtp1 1 0.15 {d4} {trackb vdd}} {mos mtp2 1 0.15 {d6} {trackb vdd}} {mos mtp3 2 0.15 {trackb} {track vdd}}
        {tap vdd}
        {mos mxp1 2 0.15 {c} {nx vdd}} {mos mxp2 2 0.15 {d8} {shareb nx}}
        {mos mxp3 1 0.15 {shareb} {sharem vdd}} {mos mxp4 2 0.15 {sharem} {share vdd}}
        {mos mep 4 0.15 {c} {evalb vdd}} {tap vdd}}}
}

# The delay chain's nets rise on metal3 beside their own stages, because the
# l = 1 inverters are slow enough that channel tracks to the right-hand
# risers would stretch every non-overlap gap several times over. The inner
# nets of the phase logic rise between them.
set clock_local {clkb 1.6  c 3.0  trackb 5.7  shareb 9.775  sharem 11.8}
for {set stage 1} {$stage <= 8} {incr stage} {
    dict set clock_local d$stage [expr {4.70 + ($stage - 1) * 2.03}]
}

# ------------------------------------------------------------------------------
# Bias and reference decaps
# ------------------------------------------------------------------------------
set bias_columns {ibias 0.26 vbn 0.26 vrefa 0.26 vrefl 0.26 vss 1.0 vdd 1.0}
set bias_rows {
    {n {{tap vss} {mos mbn 3 1 {vbn} {vbn vss}} {mos mra 3 1 {vbn} {vrefa vss}} {tap vss}}}
    {p {{tap vdd} {mos mbd 2 1 {ibias} {ibias vdd}} {mos mbp 2 1 {ibias} {vbn vdd}}
        {mos mrl 2 1 {ibias} {vrefl vdd}} {tap vdd}}}
    {r {{res rra 17.75 vdd vrefa} {gap 2} {res rrl 44.4 vrefl vss}}}
    {c {{caps 15 1 1 {{0 0 ibias vdd}} ""}}}
    {c {{caps 15 1 1 {{0 0 vbn vss}} ""}}}
    {c {{caps 22 1 1 {{0 0 vrefa vdd}} ""}}}
    {c {{caps 22 1 1 {{0 0 vrefl vss}} ""}}}
}

# Build one cell; returns {right top columns}
proc build_cell {name rows order columns outputs {private {}} {local {}} {origin 0}} {
    load $name
    array unset ::tracks
    array unset ::pins
    set ::private $private
    set ::local $local
    set ::local_origin $origin
    lassign [build_rows $rows $order] width top
    route_floating
    set ports {}
    foreach {column width_col} $columns { dict set ports $column $column }
    set result [list {*}[close_cell [expr {$width + 0.6}] $top $ports $outputs $order $columns] $top]
    select top cell
    set ::origin($name) [lrange [box values] 0 1]
    return $result
}

# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------
# getcell puts the lower left corner of the cell's bounding box at the box
proc place {cell name x y} {
    lassign $::origin($cell) llx lly
    box values [expr {[u $x] + $llx}] [expr {[u $y] + $lly}] [expr {[u $x] + $llx}] [expr {[u $y] + $lly}]
    getcell $cell
    identify $name
}

set axis [sampler_axis 0 9.8]
lassign [build_cell signdet_slice $slice_rows $slice_order $slice_columns {out} {bp bn} $slice_local $axis] \
    slice_right slice_cols slice_top
set slice_probes {}
foreach net {tp1 tp2 tn1 tn2 ap1 ap2 an1 an2} { dict set slice_probes $net $::probe($net) }
lassign [build_cell signdet_clock $clock_rows {} [concat $slice_columns {clk 0.26}] {store storeb track share evalb vdd vss} \
             {} $clock_local] \
    clock_right clock_cols clock_top
lassign [build_cell signdet_bias $bias_rows {} $bias_columns {}] \
    bias_right bias_cols bias_top

load gopiq_signdet
set slice_pitch [expr {ceil($slice_right) + 4.0}]
set inputs {
    xsami {p1 ip p2 ip n1 in n2 in} xsamq {p1 qp p2 qp n1 qn n2 qn}
    xsams {p1 ip p2 qp n1 in n2 qn} xsamd {p1 ip p2 qn n1 in n2 qp}
}
set outputs {si sq ssum sdiff}
# evalb buses sit between track and share, away from store
set phases {store track evalb share storeb}

# bus tracks under the slices, top down: name height
set buses {vss 2.0 vdd 2.0 vrefl 0.5 vrefa 0.5 vbn 0.5 ip 0.5 in 0.5 qp 0.5 qn 0.5}
foreach phase $phases { lappend buses ${phase}2 0.5 }
foreach phase $phases { lappend buses ${phase}1 0.5 }
set y [expr {$clock_top + 2.0}]
set bus_y {}
foreach {height name} [lreverse $buses] {
    set y [expr {$y + $height / 2.0 + 0.5}]
    dict set bus_y $name [list $y $height]
    set y [expr {$y + $height / 2.0}]
}
set slice_y [expr {$y + 2.0}]
set left 0.0
set bias_x [expr {$left + 8.0 + 4 * $slice_pitch}]
set right [expr {$bias_x + $bias_right + 2.0}]

# tap a bus track from a column end at (x, yfrom)
proc tap_bus {bus x yfrom width} {
    lassign [dict get $::bus_y $bus] y height
    set end [expr {$y < $yfrom ? $y - $height / 2.0 : $y + $height / 2.0}]
    wire m1 $x $yfrom $x $end $width
    for {set v [expr {$y - $height / 2.0 + 0.25}]} {$v < $y + $height / 2.0 - 0.2} {set v [expr {$v + 0.6}]} {
        square via1 $x [expr {$height > 0.6 ? $v + 0.08 : $y}] 0.26
        if {$height < 0.6} { break }
    }
    lappend ::bus_span($bus) $x
}

# slices and their columns
set index 0
foreach {name map} $inputs {
    set x [expr {$left + 8.0 + $index * $slice_pitch}]
    place signdet_slice $name $x $slice_y
    foreach {column net} $map {
        tap_bus $net [expr {$x + [dict get $slice_cols $column]}] $slice_y 0.26
    }
    foreach net {vss vdd} { tap_bus $net [expr {$x + [dict get $slice_cols $net]}] $slice_y 1.0 }
    foreach net {vrefa vrefl vbn} { tap_bus $net [expr {$x + [dict get $slice_cols $net]}] $slice_y 0.26 }
    foreach phase $phases {
        set cx [expr {$x + [dict get $slice_cols $phase]}]
        tap_bus ${phase}2 $cx $slice_y 0.26
        lappend tap_x($phase) $cx
    }
    # Inner nets of the samplers that are alike in xsami and xsamq carry
    # their schematic names, so that the extracted netlist keeps them.
    dict for {net point} $slice_probes {
        lassign $point px py
        label_at ${name}_$net m2 [expr {$x + $px}] [expr {$slice_y + $py}]
    }
    set ox [expr {$x + [dict get $slice_cols out]}]
    set oy [expr {$slice_y + $slice_top}]
    rect m1 [expr {$ox - 0.13}] [expr {$oy - 0.5}] [expr {$ox + 0.13}] $oy
    label_at [lindex $outputs $index] m1 $ox [expr {$oy - 0.25}]
    incr index
}

# bias block beside the slices
place signdet_bias xbias $bias_x $slice_y
foreach {net width} $bias_columns {
    set bx [expr {$bias_x + [dict get $bias_cols $net]}]
    if {$net eq "ibias"} {
        wire m1 $bx $slice_y $bx 0 0.26
        label_at ibias m1 $bx 0.25
    } else {
        tap_bus $net $bx $slice_y $width
    }
}

# Clock tree: trunk from the clock generator at the centre of each phase's
# four taps, a first level to the midpoints of the slice pairs, a second
# level to the taps, every path the same length on the same layers
set clock_x [expr {([lindex $tap_x(track) 0] + [lindex $tap_x(track) 3]) / 2.0 - [dict get $clock_cols track]}]
place signdet_clock xclk $clock_x 0
foreach phase $phases {
    lassign $tap_x($phase) t0 t1 t2 t3
    set xl [expr {($t0 + $t1) / 2.0}]
    set xr [expr {($t2 + $t3) / 2.0}]
    lassign [dict get $bus_y ${phase}1] y1
    lassign [dict get $bus_y ${phase}2] y2
    wire m2 [expr {$xl - 0.3}] $y1 [expr {$xr + 0.3}] $y1 0.5
    foreach {a b} [list $t0 $t1 $t2 $t3] { wire m2 [expr {$a - 0.3}] $y2 [expr {$b + 0.3}] $y2 0.5 }
    foreach xj [list $xl $xr] {
        square via1 $xj $y1 0.26
        square via1 $xj $y2 0.26
        wire m1 $xj [expr {$y1 - 0.16}] $xj [expr {$y2 + 0.16}] 0.26
    }
    set cx [expr {$clock_x + [dict get $clock_cols $phase]}]
    wire m1 $cx $clock_top $cx [expr {$y1 + 0.25}] 0.26
    square via1 $cx $y1 0.26
}
foreach net {vss vdd} {
    set cx [expr {$clock_x + [dict get $clock_cols $net]}]
    tap_bus $net $cx $clock_top 1.0
}
set cx [expr {$clock_x + [dict get $clock_cols clk]}]
wire m1 $cx 0 $cx 0.5 0.26
label_at clk m1 $cx 0.25

# supply and reference buses, inputs from the left edge
foreach {name height} $buses {
    if {[string match *1 $name] || [string match *2 $name]} { continue }
    lassign [dict get $bus_y $name] y
    set xs $bus_span($name)
    set x1 [expr {$name in {ip in qp qn vss vdd} ? $left : [tcl::mathfunc::min {*}$xs] - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.6}]
    wire m2 $x1 $y $x2 $y $height
    if {$name in {ip in qp qn vss vdd}} { label_at $name m2 [expr {$left + 0.3}] $y }
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
gds write gopiq_signdet.gds
quit -noprompt
