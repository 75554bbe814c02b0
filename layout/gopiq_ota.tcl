# ==============================================================================
# gopiq_ota.tcl  Layout of the fully differential Miller OTA
# ==============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       layout/gopiq_ota.tcl
# The cell is one flat stack of rows, each centred on x = 0, which is the
# line the P and N halves mirror about. Every row has a channel of metal2
# tracks above it for the diffusion, resistor-head and cap-plate terminals
# and one below it for the gates. Tracks of one net meet on a metal3 spine:
# P nets left of the rows, N nets right of them, supplies on both sides and
# the bias and common-mode nets in a bundle on the centre line.

source [file join [file dirname [info script]] primitives.tcl]
load gopiq_ota

# ------------------------------------------------------------------------------
# Device sizes (um)
# ------------------------------------------------------------------------------
# Every finger of a class has the w and l of its schematic devices:
#   input     xmin1 xmin2
#   pair      xmcse xmcrf
#   unit      every 4/0.5 PMOS: mirror units on ibias, xmcp1 xmcp2 xmbp1 xmpd xmpm
#   cascode   xmcn1 xmcn2
#   driver    xmdrp xmdrn xmrd
#   sink      xmskp xmskn xmcdd xmcdg xmbn2 xmbp2
#   sense     xmsen xmref
#                kind  w     l
set sizes {
    input       {p     1     0.2}
    pair        {p     1     0.15}
    unit        {p     4     0.5}
    cascode     {n     10    1}
    driver      {n     1.5   0.5}
    sink        {n     1.25  0.5}
    sense       {n     3     1}
}

# Poly resistors: width, segment length and segments in series. The long
# 0.35 um resistors are split into equal segments, each with its own heads,
# and the schematic carries the same segments.
#                width  length  segments
set resistors {
    xrf         {5.73   15.6    1}
    xrt         {1.41   11.0    1}
    xrs1        {0.35   24.16   6}
    xrbp        {0.35   24.125  4}
    xrc         {0.35   19.115  2}
    dummy       {0.35   24.16   1}
    dummy_wide  {5.73   15.6    1}
}

# MIM arrays: unit size, columns and rows with the dummy ring
#                size   cols  rows
set mims {
    xcc         {21.2   4     11}
    xco1        {38.7   3     3}
    xcs         {15     4     3}
}

# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------
set ports {vdd vss inp inn outp outn vcm ibias}
set left_nets  {fp o1p up inp outp}
set right_nets {fn o1n un inn outn}
set supplies   {vdd vss}
set swap {fp fn fn fp o1p o1n o1n o1p up un un up inp inn inn inp outp outn outn outp}

# Strips never end in a dummy on these nets, because its gate would load
# the node; their dummies stand apart on the row's supply.
set sensitive {fp fn o1p o1n up un outp outn inp inn}

# cms takes the lowest track under the CMFB caps, so that its centre spine
# stops short of the outp and outn plate vias there
set order {cms vss vdd tail}
set track_width {vdd 0.5 vss 0.5 tail 0.5}
set spine_width {vdd 2.0 vss 2.0 tail 2.0}
set spine_order {fp fn o1p o1n up un inp inn outp outn vdd vss tail}

# ------------------------------------------------------------------------------
# Strips and chains
# ------------------------------------------------------------------------------
proc repeat {value n} { lrepeat $n $value }

# n + 1 contacts alternating a b a ...
proc alternate {a b n} {
    set list {}
    for {set k 0} {$k <= $n} {incr k} { lappend list [expr {$k % 2 ? $b : $a}] }
    return $list
}

# One diffusion strip with a dummy finger at each end, tied to the end
# contact's net, or standing apart on `tie` next to a sensitive node. Short
# gates get two dummy fingers, because the poly bar of a lone 0.15 um finger
# is wider than the finger and comes within 0.21 um of the next bar.
proc strip {size contacts gates tie} {
    lassign [dict get $::sizes $size] kind w l
    set n [expr {$l < 0.33 ? 2 : 1}]
    set apart [list mos $w $l [repeat $tie $n] [repeat $tie [expr {$n + 1}]]]
    set before {}
    set after {}
    set left [lindex $contacts 0]
    set right [lindex $contacts end]
    if {$left in $::sensitive} {
        set before [list $apart]
    } else {
        set contacts [concat [repeat $left $n] $contacts]
        set gates [concat [repeat $left $n] $gates]
    }
    if {$right in $::sensitive} {
        set after [list $apart]
    } else {
        lappend contacts {*}[repeat $right $n]
        lappend gates {*}[repeat $right $n]
    }
    return [concat $before [list [list mos $w $l $gates $contacts]] $after]
}

# Pieces of a row with a well or substrate tap at both ends and between
# every two pieces, so that no diffusion is 15 um from a tap (LU.2, LU.3)
proc tapped {net pieces} {
    set items [list [list tap $net]]
    foreach piece $pieces { lappend items {*}$piece [list tap $net] }
    return $items
}

# Series segments from a to b, a on the `start` head of the first segment
proc chain {name a b start {node ""}} {
    lassign [dict get $::resistors $name] w l n
    if {$node eq ""} { set node $name }
    set items {}
    set from $a
    set side $start
    for {set k 1} {$k <= $n} {incr k} {
        set to [expr {$k == $n ? $b : "${node}_$k"}]
        if {$side eq "top"} {
            lappend items [list res $w $l $from $to]
            set side bottom
        } else {
            lappend items [list res $w $l $to $from]
            set side top
        }
        set from $to
    }
    return $items
}

proc dummy_res {name net} {
    lassign [dict get $::resistors $name] w l
    list res $w $l $net $net
}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
# A row is {kind items ?well? ?order?}; {space d} leaves d um between rows.
# A row's own order puts its nets first in its channels, lowest first.
set rows {}

# compensation caps, plates up into the channel above
set units {}
for {set r 1} {$r <= 9} {incr r} {
    lappend units [list 1 $r outp up left] [list 2 $r outn un right]
}
lassign [dict get $mims xcc] size cols nrows
lappend rows [list c [list [list caps $size $cols $nrows $units vss up]]]
lassign [dict get $mims xco1] size cols nrows
lappend rows [list c [list [list caps $size $cols $nrows {{1 1 o1p o1n}} vss up]]]
lappend rows {space 1.0}

# top and common-mode resistors; xrbp is split over both ends of the row
set half_bp [lrange [chain xrbp vdd prep bottom] 0 1]
set other_bp [lrange [chain xrbp vdd prep bottom] 2 3]
set items [list [dummy_res dummy vss]]
lappend items {*}$half_bp {*}[chain xrs1 o1p g1cm top rs1p] {*}[chain xrc outp cms bottom rcp]
lappend items {*}[chain xrt up vdd top] {*}[chain xrt un vdd top]
lappend items {*}[lreverse [chain xrc outn cms bottom rcn]]
lappend items {*}[lreverse [chain xrs1 o1n g1cm top rs1n]]
lappend items {*}$other_bp [dummy_res dummy vss]
lappend rows [list r $items]
lappend rows {space 1.5}

# PMOS cascodes with the bias replica, CMFB diodes and NMOS reference
set pieces {}
lappend pieces [strip unit [alternate up o1p 24] [repeat vbp 24] vdd]
lappend pieces [strip unit {nref vdd vr1 vdd vr1 vdd vr1} [repeat ibias 6] vdd]
lappend pieces [strip unit {vdd cmd vdd vbn vdd cmd vdd vbn vdd cmd vdd vbn vdd} [repeat cmd 12] vdd]
lappend pieces [strip unit {prep vbp} {vbp} vdd]
lappend pieces [strip unit [alternate un o1n 24] [repeat vbp 24] vdd]
lappend rows [list p [tapped vdd $pieces] vdd]
lappend rows {space 1.5}

# NMOS cascodes, each in two strips
set pieces {}
foreach {drain source} {o1p fp o1p fp o1n fn o1n fn} {
    lappend pieces [strip cascode [alternate $source $drain 10] [repeat vbn 10] vss]
}
lappend rows [list n [tapped vss $pieces]]

# drivers with their replica finger
set pieces {}
lappend pieces [strip driver [alternate outp vss 15] [repeat o1p 15] vss]
lappend pieces [strip driver {vr1 vss} {vr1} vss]
lappend pieces [strip driver [alternate vss outn 15] [repeat o1n 15] vss]
lappend rows [list n [tapped vss $pieces]]

# CMFB sinks, diodes, references and the g1cm comparison
set pieces {}
lappend pieces [strip sink [alternate vss outp 10] [repeat gcm 10] vss]
lappend pieces [strip sink {gcm vss vbp} {gcm nref} vss]
lappend pieces [strip sense {cmd vss vbn} {g1cm vr1} vss]
lappend pieces [strip sink {nref vss cdump vss cdump vss} {nref cdump cdump cdump cdump} vss]
lappend pieces [strip sink [alternate vss outn 10] [repeat gcm 10] vss]
lappend rows [list n [tapped vss $pieces]]

# fold sinks
set items [list [dummy_res dummy_wide vss] {*}[chain xrf fp vss top] {*}[chain xrf fn vss top] [dummy_res dummy_wide vss]]
lappend rows [list r $items]
lappend rows {space 1.0}

# Input pair: 8 rows of 20 units AABBBBAA, the next row BBAAAABB, so both
# centroids sit on the centre of the array; a dummy row above and below
set pair_rows 8
set pair_units 20
set pair_strips 4
proc pair_row {row} {
    set a {inp fp}
    set b {inn fn}
    if {$row % 2} { lassign [list $a $b] b a }
    set per [expr {$::pair_units / $::pair_strips}]
    set pieces {}
    for {set s 0} {$s < $::pair_strips} {incr s} {
        set contacts {tail}
        set gates {}
        for {set k 0} {$k < $per} {incr k} {
            foreach side [list $a $b $b $a] {
                lassign $side gate drain
                lappend contacts $drain tail
                lappend gates $gate $gate
            }
        }
        lappend pieces [strip input $contacts $gates tail]
    }
    return [tapped tail $pieces]
}
set per_strip [expr {$pair_units / $pair_strips * 8}]
set dummy_row [tapped tail [lrepeat $pair_strips [strip input [repeat tail [expr {$per_strip + 1}]] [repeat tail $per_strip] tail]]]
lappend rows [list p $dummy_row tail]
# The P and N tracks take turns next to the devices, with tail between them
for {set row 0} {$row < $pair_rows} {incr row} {
    set order [expr {$row % 2 ? {fn inn tail fp inp} : {fp inp tail fn inn}}]
    lappend rows [list p [pair_row $row] tail $order]
}
lappend rows [list p $dummy_row tail]
lappend rows {space 2.0}

# PMOS mirror units on ibias: output sources at the ends, tail inside them,
# CMFB tail and the bias diode on the centre line
for {set row 0} {$row < 5} {incr row} {
    set k [expr {$row % 2 ? 22 : 23}]
    set source [expr {$k % 2 ? [alternate outp vdd $k] : [alternate vdd outp $k]}]
    set tail [alternate vdd tail 16]
    set centre [expr {$row % 2 ? {vdd ctail vdd ibias vdd ibias vdd ctail vdd} : {vdd ctail vdd ctail vdd}}]
    set pieces {}
    foreach contacts [list $source $tail $centre $tail [lreverse [string map $swap $source]]] {
        lappend pieces [strip unit $contacts [repeat ibias [expr {[llength $contacts] - 1}]] vdd]
    }
    lappend rows [list p [tapped vdd $pieces] vdd]
}
lappend rows {space 2.0}

# CMFB pair, units of 8 sense and 2 reference fingers about a gcm drain
set unit_contacts {cdump ctail cdump ctail gcm ctail cdump ctail cdump ctail}
set unit_gates {cms cms cms cms vcm vcm cms cms cms cms}
set pieces {}
for {set piece 0} {$piece < 3} {incr piece} {
    set contacts {ctail}
    set gates {}
    for {set k 0} {$k < 3} {incr k} {
        lappend contacts {*}$unit_contacts
        lappend gates {*}$unit_gates
    }
    lappend pieces [strip pair $contacts $gates ctail]
}
for {set row 0} {$row < 2} {incr row} { lappend rows [list p [tapped ctail $pieces] ctail] }
lappend rows {space 1.0}

# CMFB caps, plates down into the channel below
lassign [dict get $mims xcs] size cols nrows
lappend rows [list c [list [list caps $size $cols $nrows {{1 1 outp cms left} {2 1 outn cms right}} vss down]]]

# ------------------------------------------------------------------------------
# Cap arrays
# ------------------------------------------------------------------------------
# mim_array with each unit's two plate wires and the ring strip run the full
# height of the array, so every plate can leave on the side given
proc cap_block {x y0 size cols rows units ring side draw} {
    set d [mim_array $x $y0 $size $cols $rows $units $ring $draw]
    set ytop [expr {$y0 + [dict get $d height]}]
    set yend [expr {$side eq "up" ? $ytop : $y0}]
    set px [expr {$size + 3.0}]
    set ox [expr {$x + 1.86}]
    set stubs {}
    foreach unit $units {
        lassign $unit c r top bottom strip
        set ux [expr {$ox + $c * $px}]
        if {$strip eq "left"} {
            set tx [expr {$ux + $size + 0.75}]
            set sx [expr {$ux - 1.40}]
        } else {
            set tx [expr {$ux - 0.75}]
            set sx [expr {$ux + $size + 1.40}]
        }
        foreach {net wx width} [list $top $tx 0.5 $bottom $sx 0.48] {
            set stub [list $net $wx $yend m4]
            if {$stub in $stubs} { continue }
            lappend stubs $stub
            if {$draw} { wire m4 $wx $y0 $wx $ytop $width }
        }
    }
    set rx [expr {$ox - 1.40}]
    if {$draw} { wire m4 $rx $y0 $rx $ytop 0.48 }
    lappend stubs [list $ring $rx $yend m4]
    set up [expr {$side eq "up" ? $stubs : {}}]
    set down [expr {$side eq "up" ? {} : $stubs}]
    return [list width [dict get $d width] height [dict get $d height] up $up down $down]
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
proc count_fingers {w l gates contacts} {
    for {set k 0} {$k < [llength $gates]} {incr k} {
        set g [lindex $gates $k]
        set a [lindex $contacts $k]
        set b [lindex $contacts [expr {$k + 1}]]
        if {$g eq $a && $a eq $b} { continue }
        set key [list $w $l $g {*}[lsort [list $a $b]]]
        dict incr ::fingers $key
    }
}

proc place_items {kind items x0 y0 draw} {
    global device_gap
    set x $x0
    set up {}
    set down {}
    set height 0
    foreach item $items {
        set args [lrange $item 1 end]
        switch [lindex $item 0] {
            mos {
                set d [mos $kind $x $y0 {*}$args $draw]
                if {$draw} { count_fingers {*}$args }
            }
            tap { set d [tap $kind $x $y0 [lindex $args 0] $draw] }
            res {
                lassign $args w l top bottom
                if {$w == 0.35} {
                    set d [resistor $x $y0 $l $top $bottom $draw]
                } else {
                    set d [poly_resistor $x $y0 $w $l $top $bottom $draw]
                }
            }
            caps { set d [cap_block $x $y0 {*}$args $draw] }
        }
        set up   [concat $up [dict get $d up]]
        set down [concat $down [dict get $d down]]
        set height [expr {max($height, [dict get $d height])}]
        set x [expr {$x + [dict get $d width] + ($kind eq "r" ? 0.85 : $device_gap)}]
    }
    set width [expr {$x - $x0 - ($kind eq "r" ? 0.85 : $device_gap)}]
    return [list width $width up $up down $down height $height]
}

# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------
proc stub_nets {stubs} {
    set nets {}
    foreach stub $stubs {
        if {[lindex $stub 0] ni $nets} { lappend nets [lindex $stub 0] }
    }
    set ranked {}
    foreach net $nets {
        set rank [lsearch [concat $::row_order $::order] $net]
        lappend ranked [list [expr {$rank < 0 ? 1000 : $rank}] $net]
    }
    set nets {}
    foreach pair [lsort -integer -index 0 [lsort -index 1 $ranked]] { lappend nets [lindex $pair 1] }
    return $nets
}

proc width_of {net cap} {
    if {$cap} { return 0.5 }
    if {[dict exists $::track_width $net]} { return [dict get $::track_width $net] }
    return 0.26
}

# Track heights from ybase up; returns {ys height}
proc track_plan {stubs ybase cap} {
    set space [expr {$cap ? 0.4 : 0.16}]
    set y [expr {$ybase + 0.2}]
    set ys {}
    set last 0
    foreach net [stub_nets $stubs] {
        set w [width_of $net $cap]
        set y [expr {$y + ($last > 0 ? $last / 2.0 + $space : 0) + $w / 2.0}]
        dict set ys $net $y
        set last $w
    }
    if {$cap} { set y [expr {$y + 0.2}] }
    return [list $ys [expr {$y + $last / 2.0 + 0.2 - $ybase}]]
}

proc channel {stubs ybase dir cap} {
    lassign [track_plan $stubs $ybase $cap] ys height
    set spans {}
    foreach stub $stubs {
        lassign $stub net x yterm
        set y [dict get $ys $net]
        if {$cap} {
            wire m4 $x $yterm $x $y 0.5
            vias $x $y 2 4
            lappend ::blocks [list $net [expr {$x - 0.3}] [expr {$x + 0.3}] [expr {$y - 0.3}] [expr {$y + 0.3}]]
        } else {
            set end [expr {$dir eq "up" ? $y + 0.16 : $y - 0.16}]
            wire m1 $x $yterm $x $end 0.26
            square via1 $x $y 0.26
        }
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] x1 x2
            dict set spans $net [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    dict for {net span} $spans {
        lappend ::tracks [list $net [dict get $ys $net] {*}$span [width_of $net $cap]]
    }
    return $height
}

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------
proc build {rows} {
    global channel_gap
    set y 0.0
    foreach row $rows {
        lassign $row kind items well ::row_order
        if {$kind eq "space"} {
            set y [expr {$y + $items}]
            continue
        }
        set cap [expr {$kind eq "c"}]
        set clear [dict get {n 0.75 p 0.85 r 0.35 c 0.5} $kind]
        set dry [place_items $kind $items 0 0 0]
        set width [dict get $dry width]
        set x0 [expr {-floor($width / 2.0 / 0.005) * 0.005}]

        # channel below, the row, channel above
        set hd 0
        if {[llength [dict get $dry down]]} {
            set hd [lindex [track_plan [dict get $dry down] 0 $cap] 1]
        }
        set y0 [expr {$y + $hd + $clear}]
        set drawn [place_items $kind $items $x0 $y0 1]
        if {$hd > 0} { channel [dict get $drawn down] $y down $cap }
        set top [expr {$y0 + [dict get $drawn height]}]
        if {$cap} { lappend ::blocks [list {} $x0 [expr {$x0 + $width}] [expr {$y0 - 0.3}] [expr {$top + 0.3}]] }
        if {$kind eq "p"} { lappend ::wells [list $well $x0 $y0 [expr {$x0 + $width}] $top] }

        set ybase [expr {$top + $clear - 0.45}]
        if {[llength [dict get $drawn up]]} {
            set ybase [expr {$ybase + [channel [dict get $drawn up] $ybase up $cap]}]
        }
        set y [expr {$ybase + $channel_gap}]
    }
    return $y
}

# One n-well for each run of rows on the same well net
proc draw_wells {} {
    set run {}
    foreach well [concat $::wells {{end 0 0 0 0}}] {
        lassign $well net x1 y1 x2 y2
        if {$run ne {} && [lindex $run 0] ne $net} {
            lassign $run - a1 b1 a2 b2
            rect nwell [expr {$a1 - 0.5}] [expr {$b1 - 0.35}] [expr {$a2 + 0.5}] [expr {$b2 + 0.35}]
            set run {}
        }
        if {$net eq "end"} { break }
        if {$run eq {}} {
            set run $well
        } else {
            lassign $run - a1 b1 a2 b2
            set run [list $net [expr {min($a1, $x1)}] $b1 [expr {max($a2, $x2)}] $y2]
        }
    }
}

# ------------------------------------------------------------------------------
# Spines
# ------------------------------------------------------------------------------
# Spines run over the device rows, which hold no metal3; they keep clear of
# the MIM arrays and of the plate vias in the cap channels (::blocks).
proc spine_clear {net x w ylo yhi} {
    foreach spine $::spines {
        lassign $spine - sx sw slo shi
        if {$ylo > $shi + 1.0 || $yhi < $slo - 1.0} { continue }
        if {abs($x - $sx) < ($w + $sw) / 2.0 + 0.6} { return 0 }
    }
    foreach block $::blocks {
        lassign $block owner x1 x2 y1 y2
        if {$owner eq $net || $ylo > $y2 || $yhi < $y1} { continue }
        if {$x + $w / 2.0 + 0.5 > $x1 && $x - $w / 2.0 - 0.5 < $x2} { return 0 }
    }
    return 1
}

proc plan_spines {} {
    set ::spines {}
    foreach track $::tracks {
        lassign $track net y
        lappend ys($net) $y
    }
    set nets {}
    foreach net $::spine_order { if {[info exists ys($net)]} { lappend nets $net } }
    foreach net [lsort [array names ys]] { if {$net ni $nets} { lappend nets $net } }
    foreach net $nets {
        if {[llength $ys($net)] < 2} { continue }
        set ylo [expr {[tcl::mathfunc::min {*}$ys($net)] - 0.3}]
        set yhi [expr {[tcl::mathfunc::max {*}$ys($net)] + 0.3}]
        set w [expr {[dict exists $::spine_width $net] ? [dict get $::spine_width $net] : 0.4}]
        set sides 0
        if {$net in $::left_nets} { set sides -1 }
        if {$net in $::right_nets} { set sides 1 }
        if {$net in $::supplies} { set sides {-1 1} }
        foreach side $sides {
            if {$side == 0} {
                for {set k 0} {1} {incr k} {
                    set x [expr {($k % 2 ? -1 : 1) * (($k + 1) / 2) * 1.0}]
                    if {[spine_clear $net $x $w $ylo $yhi]} { break }
                }
            } else {
                set x [expr {$side * (1.0 + $w / 2.0)}]
                while {![spine_clear $net $x $w $ylo $yhi]} { set x [expr {$x + $side * 0.5}] }
                set x [expr {round($x / 0.01) * 0.01}]
            }
            lappend ::spines [list $net $x $w $ylo $yhi]
        }
    }
}

proc draw_routing {} {
    foreach track $::tracks {
        lassign $track net y x1 x2 w
        set xs {}
        foreach spine $::spines {
            lassign $spine snet sx
            if {$snet eq $net} { lappend xs $sx }
        }
        set a [tcl::mathfunc::min $x1 {*}$xs]
        set b [tcl::mathfunc::max $x2 {*}$xs]
        wire m2 [expr {$a - 0.2}] $y [expr {$b + 0.2}] $y $w
        foreach sx $xs {
            rect m2 [expr {$sx - 0.185}] [expr {$y - 0.14}] [expr {$sx + 0.185}] [expr {$y + 0.14}]
            square via2 $sx $y 0.28
            square m3 $sx $y 0.40
        }
    }
    foreach spine $::spines {
        lassign $spine net x w ylo yhi
        wire m3 $x $ylo $x $yhi $w
    }
}

proc label_ports {} {
    foreach net $::ports {
        set done 0
        foreach spine $::spines {
            lassign $spine snet x w ylo
            if {$snet eq $net} {
                label_at $net m3 $x [expr {$ylo + 0.05}]
                set done 1
                break
            }
        }
        if {$done} { continue }
        foreach track $::tracks {
            lassign $track tnet y x1
            if {$tnet eq $net} {
                label_at $net m2 $x1 $y
                break
            }
        }
    }
}

# Inner nets keep their schematic names in the merged extraction, which
# benches probe (the CMFB gate gcm) and read
proc label_inner {} {
    set done $::ports
    foreach track $::tracks {
        lassign $track net y x1
        if {$net in $done || ![regexp {^[a-z][a-z0-9_]*$} $net]} { continue }
        label_at $net m2 $x1 $y
        lappend done $net
    }
}

set row_order {}
set tracks {}
set blocks {}
set wells {}
set fingers {}
set top [build $rows]
draw_wells
plan_spines
draw_routing
label_ports
label_inner

# finger count by size, gate and channel nets, for the log
dict for {key count} $fingers { puts "fingers $key $count" }
puts "cell top $top"

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
gds write gopiq_ota.gds
quit -noprompt
