# ==============================================================================
# primitives.tcl  Drawing primitives shared by the Magic layout scripts
# ==============================================================================
# Sourced first by every layout script: the cells are written to LAYOUT_DIR
# (build/layout by default) on the internal grid, with DRC off while drawing.
set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir
cd $out_dir

snap internal
drc off

# ------------------------------------------------------------------------------
# Rules and pitches (um)
# ------------------------------------------------------------------------------
set track_pitch   0.42
set cap_pitch     0.90
set riser_pitch   0.42
set channel_gap   0.40
set device_gap    0.45
set contact_pitch 0.29
set float_offset  2.00

# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------
proc u {x} { expr {int(round($x * 200.0))} }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc wire {layer x1 y1 x2 y2 width} {
    set h [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $h}] $y1 [expr {$x2 + $h}] $y2
    } else {
        rect $layer $x1 [expr {$y1 - $h}] $x2 [expr {$y2 + $h}]
    }
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# via stack centred at (x, y) from metal `from` up to metal `to`
proc vias {x y from to} {
    set cut  {1 via1 2 via2 3 via3}
    set size {1 0.26 2 0.32 3 0.40}
    set pad  {1 0.26 2 0.56 3 0.60 4 0.60}
    for {set level $from} {$level < $to} {incr level} {
        if {$level > $from} { square m$level $x $y [dict get $pad $level] }
        square [dict get $cut $level] $x $y [dict get $size $level]
    }
    if {$to >= 3} { square m$to $x $y [dict get $pad $to] }
}

# via stack with a pad on every metal above the first
proc stack {x y from to} {
    set cut  {1 via1 2 via2 3 via3}
    set size {1 0.26 2 0.32 3 0.40}
    set pad  {2 0.50 3 0.60 4 0.60}
    for {set level $from} {$level <= $to} {incr level} {
        if {$level > 1} { square m$level $x $y [dict get $pad $level] }
        if {$level < $to} { square [dict get $cut $level] $x $y [dict get $size $level] }
    }
}

proc label_at {name layer x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
}

# ------------------------------------------------------------------------------
# Devices, drawn relative to the row origin
# ------------------------------------------------------------------------------
# Each device proc paints at (x, y0) when asked and returns its width with its
# terminals: up {net x y} for stubs into the channel above, down for below.

# MOSFET strip: one diffusion, fingers with their gate nets, contacts between
proc mos {kind x y0 w l gates contacts draw} {
    global contact_pitch
    set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set cont [expr {$kind eq "n" ? "ndc" : "pdc"}]
    set nf [llength $gates]
    set pitch [expr {$l + $contact_pitch}]
    set width [expr {$nf * $pitch + $contact_pitch}]
    set up {}
    set down {}
    if {$draw} { rect $diff $x $y0 [expr {$x + $width}] [expr {$y0 + $w}] }

    # source and drain contacts, metal1 stubs up
    for {set k 0} {$k <= $nf} {incr k} {
        set cx [expr {$x + $k * $pitch + 0.145}]
        set x1 [expr {$cx - 0.085}]
        set x2 [expr {$cx + 0.085}]
        set top [expr {$y0 + $w - 0.06}]
        if {$draw} {
            rect $cont $x1 [expr {$y0 + 0.06}] $x2 $top
            rect li $x1 [expr {$y0 - 0.02}] $x2 [expr {$top + 0.08}]
            rect mcon $x1 [expr {$top - 0.17}] $x2 $top
            rect m1 [expr {$cx - 0.13}] [expr {$top - 0.23}] [expr {$cx + 0.13}] $top
        }
        lappend up [list [lindex $contacts $k] $cx [expr {$top - 0.23}]]
    }

    # gates, one poly bar and contact for each run of fingers on one net
    set k 0
    while {$k < $nf} {
        set net [lindex $gates $k]
        set last $k
        while {$last + 1 < $nf && [lindex $gates [expr {$last + 1}]] eq $net} { incr last }
        set gx1 [expr {$x + $contact_pitch + $k * $pitch}]
        set gx2 [expr {$x + $contact_pitch + $last * $pitch + $l}]
        set gc [expr {($gx1 + $gx2) / 2.0}]
        set bar1 [expr {min($gx1, $gc - 0.165)}]
        set bar2 [expr {max($gx2, $gc + 0.165)}]
        set yb [expr {$y0 - 0.60}]
        if {$draw} {
            for {set f $k} {$f <= $last} {incr f} {
                set fx [expr {$x + $contact_pitch + $f * $pitch}]
                rect poly $fx [expr {$yb + 0.2}] [expr {$fx + $l}] [expr {$y0 + $w + 0.13}]
            }
            rect poly $bar1 $yb $bar2 [expr {$yb + 0.33}]
            rect pc [expr {$gc - 0.085}] [expr {$yb + 0.08}] [expr {$gc + 0.085}] [expr {$yb + 0.25}]
            rect li [expr {$gc - 0.085}] $yb [expr {$gc + 0.085}] [expr {$yb + 0.33}]
            rect mcon [expr {$gc - 0.085}] [expr {$yb + 0.08}] [expr {$gc + 0.085}] [expr {$yb + 0.25}]
            rect m1 [expr {$gc - 0.13}] [expr {$yb + 0.02}] [expr {$gc + 0.13}] [expr {$yb + 0.31}]
        }
        lappend down [list $net $gc [expr {$yb + 0.31}]]
        set k [expr {$last + 1}]
    }
    return [list width $width up $up down $down height $w]
}

# well tap with one contact, stub up unless dir is down
proc tap {kind x y0 net draw {dir up}} {
    set diff [expr {$kind eq "n" ? "psd" : "nsd"}]
    set cont [expr {$kind eq "n" ? "psc" : "nsc"}]
    if {$draw} {
        rect $diff $x $y0 [expr {$x + 0.41}] [expr {$y0 + 0.41}]
        rect $cont [expr {$x + 0.12}] [expr {$y0 + 0.12}] [expr {$x + 0.29}] [expr {$y0 + 0.29}]
        rect li [expr {$x + 0.12}] [expr {$y0 + 0.04}] [expr {$x + 0.29}] [expr {$y0 + 0.37}]
        rect mcon [expr {$x + 0.12}] [expr {$y0 + 0.12}] [expr {$x + 0.29}] [expr {$y0 + 0.29}]
        rect m1 [expr {$x + 0.075}] [expr {$y0 + 0.06}] [expr {$x + 0.335}] [expr {$y0 + 0.35}]
    }
    set stub [list [list $net [expr {$x + 0.205}] [expr {$y0 + 0.06}]]]
    if {$dir eq "down"} { return [list width 0.41 up {} down $stub height 0.41] }
    return [list width 0.41 up $stub down {} height 0.41]
}

# res_high_po_0p35 standing upright: top head stub up, bottom head stub down
proc resistor {x y0 l top bottom draw} {
    set body [expr {$l - 0.16}]
    set head 2.16
    set xc [expr {$x + 0.175}]
    set y1 [expr {$y0 + $head}]
    set y2 [expr {$y1 + $body}]
    set y3 [expr {$y2 + $head}]
    if {$draw} {
        rect xpc $x $y0 [expr {$x + 0.35}] $y1
        rect xhrpoly $x $y1 [expr {$x + 0.35}] $y2
        rect xpc $x $y2 [expr {$x + 0.35}] $y3
        rect viali [expr {$xc - 0.095}] [expr {$y0 + 0.085}] [expr {$xc + 0.095}] [expr {$y1 - 0.085}]
        rect viali [expr {$xc - 0.095}] [expr {$y2 + 0.085}] [expr {$xc + 0.095}] [expr {$y3 - 0.085}]
        rect m1 [expr {$xc - 0.13}] [expr {$y0 + 0.025}] [expr {$xc + 0.13}] [expr {$y1 - 0.025}]
        rect m1 [expr {$xc - 0.13}] [expr {$y2 + 0.025}] [expr {$xc + 0.13}] [expr {$y3 - 0.025}]
    }
    return [list width 0.35 height [expr {$y3 - $y0}] \
                up [list [list $top $xc [expr {$y3 - 0.025}]]] \
                down [list [list $bottom $xc [expr {$y0 + 0.025}]]]]
}

# ------------------------------------------------------------------------------
# MIM unit and arrays
# ------------------------------------------------------------------------------
# A unit is cap_mim_m3_1 with its bottom plate brought up to metal4 by a via3
# strip beside the capm. Array units keep their strip on the right (inner
# units) or on the outer side (ring dummies), so the gaps between columns
# stay free for the plate wires.
proc mim_unit {x y size strip} {
    set s $size
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + $s + 0.2}] [expr {$y + $s + 0.2}]
    rect mimcap $x $y [expr {$x + $s}] [expr {$y + $s}]
    rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $s - 0.2}] [expr {$y + $s - 0.2}]
    rect m4 [expr {$x + 0.195}] [expr {$y + 0.195}] [expr {$x + $s - 0.195}] [expr {$y + $s - 0.195}]
    switch $strip {
        right {
            rect m3 [expr {$x + $s}] [expr {$y - 0.2}] [expr {$x + $s + 1.66}] [expr {$y + $s + 0.2}]
            rect via3 [expr {$x + $s + 1.24}] [expr {$y - 0.06}] [expr {$x + $s + 1.56}] [expr {$y + $s + 0.06}]
            rect m4 [expr {$x + $s + 1.16}] [expr {$y - 0.14}] [expr {$x + $s + 1.64}] [expr {$y + $s + 0.14}]
            return [list [expr {$x + $s + 1.40}] [expr {$y - 0.14}] [expr {$y + $s + 0.14}]]
        }
        left {
            rect m3 [expr {$x - 1.66}] [expr {$y - 0.2}] $x [expr {$y + $s + 0.2}]
            rect via3 [expr {$x - 1.56}] [expr {$y - 0.06}] [expr {$x - 1.24}] [expr {$y + $s + 0.06}]
            rect m4 [expr {$x - 1.64}] [expr {$y - 0.14}] [expr {$x - 1.16}] [expr {$y + $s + 0.14}]
            return [list [expr {$x - 1.40}] [expr {$y - 0.14}] [expr {$y + $s + 0.14}]]
        }
        bottom {
            rect m3 [expr {$x - 0.2}] [expr {$y - 1.66}] [expr {$x + $s + 0.2}] $y
            rect via3 [expr {$x - 0.06}] [expr {$y - 1.56}] [expr {$x + $s + 0.06}] [expr {$y - 1.24}]
            rect m4 [expr {$x - 0.14}] [expr {$y - 1.64}] [expr {$x + $s + 0.14}] [expr {$y - 1.16}]
        }
        top {
            rect m3 [expr {$x - 0.2}] [expr {$y + $s}] [expr {$x + $s + 0.2}] [expr {$y + $s + 1.66}]
            rect via3 [expr {$x - 0.06}] [expr {$y + $s + 1.24}] [expr {$x + $s + 0.06}] [expr {$y + $s + 1.56}]
            rect m4 [expr {$x - 0.14}] [expr {$y + $s + 1.16}] [expr {$x + $s + 0.14}] [expr {$y + $s + 1.64}]
        }
    }
    return {}
}

# Array of cols x rows units, outer ring dummies shorted to `ring`. Each
# entry of `units` is {col row top bottom ?strip?}; lower units send their
# wires down into the channel below, upper ones up into the channel above.
# A unit with its strip on the left takes its top-plate wire on the right.
proc mim_array {x y0 size cols rows units ring draw} {
    set px [expr {$size + 3.0}]
    set py [expr {$size + 1.7}]
    set ox [expr {$x + 1.86}]
    set oy [expr {$y0 + 1.86}]
    set width [expr {($cols - 1) * $px + $size + 3.72}]
    set height [expr {($rows - 1) * $py + $size + 3.72}]
    set ytop [expr {$y0 + $height}]
    set up {}
    set down {}
    set inner {}
    foreach unit $units { dict set inner [lrange $unit 0 1] [lrange $unit 2 end] }
    for {set c 0} {$c < $cols} {incr c} {
        for {set r 0} {$r < $rows} {incr r} {
            set ux [expr {$ox + $c * $px}]
            set uy [expr {$oy + $r * $py}]
            if {[dict exists $inner [list $c $r]]} {
                lassign [dict get $inner [list $c $r]] top bottom strip
                if {$strip eq ""} { set strip right }
                set lower [expr {$r < $rows / 2.0}]
                set ty [expr {$lower ? $uy + 0.195 : $uy + $size - 0.195}]
                if {$strip eq "right"} {
                    set tx [expr {$ux - 0.75}]
                    set tip [expr {$ux + 0.6}]
                } else {
                    set tx [expr {$ux + $size + 0.75}]
                    set tip [expr {$ux + $size - 0.6}]
                }
                if {$draw} {
                    lassign [mim_unit $ux $uy $size $strip] sx sy1 sy2
                    rect m4 $tx [expr {$ty - 0.3}] $tip [expr {$ty + 0.3}]
                    set ty2 [expr {$lower ? $y0 : $ytop}]
                    wire m4 $tx $ty $tx $ty2 0.5
                    wire m4 $sx [expr {$lower ? $sy1 : $sy2}] $sx $ty2 0.48
                } else {
                    set sx [expr {$strip eq "right" ? $ux + $size + 1.40 : $ux - 1.40}]
                }
                set tend [expr {$lower ? "down" : "up"}]
                lappend $tend [list $top $tx [expr {$lower ? $y0 : $ytop}] m4] \
                              [list $bottom $sx [expr {$lower ? $y0 : $ytop}] m4]
                continue
            }
            if {!$draw} { continue }
            set side [expr {$c == 0 ? "left" : $c == $cols - 1 ? "right" : $r == 0 ? "bottom" : "top"}]
            mim_unit $ux $uy $size $side
            # dummy: top plate onto its own strip, plates joined round the ring
            switch $side {
                left   { rect m4 [expr {$ux - 1.2}] [expr {$uy + 1.0}] [expr {$ux + 1.0}] [expr {$uy + 2.0}] }
                right  { rect m4 [expr {$ux + $size - 1.0}] [expr {$uy + 1.0}] [expr {$ux + $size + 1.2}] [expr {$uy + 2.0}] }
                bottom { rect m4 [expr {$ux + 1.0}] [expr {$uy - 1.2}] [expr {$ux + 2.0}] [expr {$uy + 1.0}] }
                top    { rect m4 [expr {$ux + 1.0}] [expr {$uy + $size - 1.0}] [expr {$ux + 2.0}] [expr {$uy + $size + 1.2}] }
            }
            if {$c + 1 < $cols && ($r == 0 || $r == $rows - 1)} {
                rect m3 [expr {$ux + $size}] [expr {$uy + 1.0}] [expr {$ux + $px}] [expr {$uy + 2.0}]
            }
            if {$r + 1 < $rows && ($c == 0 || $c == $cols - 1)} {
                rect m3 [expr {$ux + 1.0}] [expr {$uy + $size}] [expr {$ux + 2.0}] [expr {$uy + $py}]
            }
        }
    }
    # ring tied to its net at the lower left corner
    if {$ring ne ""} {
        set rx [expr {$ox - 1.40}]
        if {$draw} { wire m4 $rx [expr {$oy - 0.14}] $rx $y0 0.48 }
        lappend down [list $ring $rx $y0 m4]
    }
    return [list width $width height $height up $up down $down]
}


# ------------------------------------------------------------------------------
# Poly resistor of any kit width
# ------------------------------------------------------------------------------
# res_high_po of width w standing upright, drawn as `resistor` draws the
# 0.35 um one, with its heads contacted across the whole width
proc poly_resistor {x y0 w l top bottom draw} {
    set body [expr {$l - 0.16}]
    set head 2.16
    set xc [expr {$x + $w / 2.0}]
    set y1 [expr {$y0 + $head}]
    set y2 [expr {$y1 + $body}]
    set y3 [expr {$y2 + $head}]
    if {$draw} {
        rect xpc $x $y0 [expr {$x + $w}] $y1
        rect xhrpoly $x $y1 [expr {$x + $w}] $y2
        rect xpc $x $y2 [expr {$x + $w}] $y3
        foreach {ya yb} [list $y0 $y1 $y2 $y3] {
            rect viali [expr {$x + 0.08}] [expr {$ya + 0.085}] [expr {$x + $w - 0.08}] [expr {$yb - 0.085}]
            rect m1 [expr {$x + 0.045}] [expr {$ya + 0.025}] [expr {$x + $w - 0.045}] [expr {$yb - 0.025}]
        }
    }
    return [list width $w height [expr {$y3 - $y0}] \
                up [list [list $top $xc [expr {$y3 - 0.025}]]] \
                down [list [list $bottom $xc [expr {$y0 + 0.025}]]]]
}
