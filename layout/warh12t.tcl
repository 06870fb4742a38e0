# WARH 12T bitcell
#
# Four columns of devices, each around one storage node, with the drains of a column on its
# Metal2 node line. Gates cross to the other half on Metal3 and Metal4 lines, two to a level,
# so the devices of a row sit at two heights. The rails run along the bottom and top edges with
# their taps, and a cell mirrored about either edge shares them.

namespace eval warh12t {
    # device sizes of cells/warh12t.sp: model w l
    variable size {
        p1 {sg13_lv_pmos 0.36 0.13}
        p2 {sg13_lv_pmos 0.36 0.13}
        p3 {sg13_lv_pmos 1.5 0.13}
        p4 {sg13_lv_pmos 1.5 0.13}
        n1 {sg13_lv_nmos 0.72 0.13}
        n2 {sg13_lv_nmos 0.72 0.13}
        n3 {sg13_lv_nmos 0.15 0.2}
        n4 {sg13_lv_nmos 0.15 0.2}
        n5 {sg13_lv_nmos 0.3 0.13}
        n6 {sg13_lv_nmos 0.3 0.13}
        n7 {sg13_lv_nmos 0.15 0.2}
        n8 {sg13_lv_nmos 0.15 0.2}
    }

    # placement and nets: column, gate level, drain, source, gate, metal of the gate line
    variable place {
        n1 {1 a q vss vl 3}
        n3 {3 a vl vss q 4}
        n2 {4 b qn vss vr 3}
        n4 {2 b vr vss qn 4}
        n5 {1 w q bl wl 3}
        n7 {2 w vr bl wl 3}
        n8 {3 w vl blb wl 3}
        n6 {4 w qn blb wl 3}
        p4 {2 c vr vdd vl 3}
        p2 {4 c qn vdd q 4}
        p3 {3 d vl vdd vr 3}
        p1 {1 d q vdd qn 4}
    }

    variable width 6.0
    variable height 6.76
    variable column {1 0.9 2 2.1 3 3.9 4 5.1}
    variable flipped {1 0 2 1 3 0 4 1}
    variable node {q 0.3 vr 2.7 vl 3.3 qn 5.7}
    variable bitline {bl 1.5 blb 4.5}
    # gate contact heights, 0.5 um apart within a row
    variable level {a 1.7 b 2.2 w 2.76 c 3.81 d 4.31}
}

proc warh12t::draw {} {
    variable size
    variable place
    variable width
    variable height
    variable column
    variable flipped
    variable node
    variable bitline
    variable level

    draw::start warh12t
    set rail 0.35
    set vias {}
    set span {}

    # devices, drains to their node lines
    foreach {name where} $place {
        lassign [dict get $size $name] model w l
        lassign $where col lev drain source gate metal
        set x [dict get $column $col]
        set y [dict get $level $lev]
        set side [expr {[string match p* $name] || $lev eq "w" ? "bottom" : "top"}]
        set device [draw::mos $model $w $l $x $y flip [dict get $flipped $col] gate $side]
        set cy [dict get $device y]

        set nx [dict get $node $drain]
        draw::wire m1 0.21 [dict get $device d] $cy $nx $cy
        draw::via 1 $nx $cy h
        dict lappend vias $drain $cy

        set sx [dict get $device s]
        switch -- $source {
            vss {draw::wire m1 0.16 $sx $cy $sx [expr {$rail / 2}]}
            vdd {draw::wire m1 0.16 $sx $cy $sx [expr {$height - $rail / 2}]}
            default {
                set bx [dict get $bitline $source]
                draw::wire m1 0.21 $sx $cy $bx $cy
                draw::via 1 $bx $cy h
            }
        }

        # gate to the node that drives it, or to the wordline; the Metal2 pad is wide for its
        # minimum area and stays clear of the bitlines. On the NMOS the via sits 30 nm off the
        # gate contact, away from the diffusion contacts, whose Metal1 comes within 0.18 um.
        if {[string match n* $name]} {
            set y [expr {$y + ($side eq "top" ? 0.03 : -0.03)}]
        }
        draw::stack 1 $metal $x $y
        draw::rect m2 [expr {$x - 0.28}] [expr {$y - 0.13}] [expr {$x + 0.28}] [expr {$y + 0.13}]
        if {$gate eq "wl"} {
            continue
        }
        set gx [dict get $node $gate]
        draw::wire m$metal 0.2 $x $y $gx $y
        draw::stack 2 $metal $gx $y
        dict lappend vias $gate $y
        if {$metal == 3} {
            dict set span $lev [list [expr {min($x, $gx) - 0.145}] [expr {max($x, $gx) + 0.145}]]
        } else {
            warh12t::pad [dict get $span $lev] $x $y
            warh12t::pad [dict get $span $lev] $gx $y
        }
    }

    # node lines
    dict for {net x} $node {
        set heights [lsort -real [dict get $vias $net]]
        draw::wire m2 0.2 $x [lindex $heights 0] $x [lindex $heights end]
        draw::label $net m2 $x [expr {([lindex $heights 0] + [lindex $heights 1]) / 2}]
    }

    # bitlines and wordline through the cell
    dict for {net x} $bitline {
        draw::rect m2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $height
        draw::label $net m2 $x [expr {$height / 2}] 1
    }
    set wy [expr {[dict get $level w] - 0.03}]
    draw::rect m3 0 [expr {$wy - 0.1}] $width [expr {$wy + 0.1}]
    draw::label wl m3 [expr {$width / 2}] $wy 1

    # rails with their taps; the contacts sit off the edge so that a mirrored neighbour's
    # contacts keep their spacing
    draw::rect m1 0 0 $width $rail
    draw::rect psd 0.1 0 [expr {$width - 0.1}] [expr {$rail + 0.02}]
    draw::rect m1 0 [expr {$height - $rail}] $width $height
    draw::rect nsd 0.3 [expr {$height - $rail - 0.02}] [expr {$width - 0.3}] $height
    for {set x 0.6} {$x < $width - 0.5} {set x [expr {$x + 0.6}]} {
        draw::rect psc [expr {$x - 0.08}] 0.14 [expr {$x + 0.08}] 0.30
        draw::rect nsc [expr {$x - 0.08}] [expr {$height - 0.30}] [expr {$x + 0.08}] [expr {$height - 0.14}]
    }
    draw::rect nwell 0 3.65 $width [expr {$height + 0.3}]
    draw::label vss m1 0.15 [expr {$rail / 2}] 1
    draw::label vdd m1 0.15 [expr {$height - $rail / 2}] 1
    return warh12t
}

# Metal3 pad of a via stack under a Metal4 line, 0.5 um by 0.29 um for the minimum area, kept
# 0.23 um from the Metal3 line of the same level (span)
proc warh12t::pad {span x y} {
    lassign $span left right
    if {$x > $right} {
        set low [expr {max($x - 0.25, $right + 0.23)}]
    } else {
        set low [expr {min($x + 0.25, $left - 0.23) - 0.5}]
    }
    draw::rect m3 $low [expr {$y - 0.145}] [expr {$low + 0.5}] [expr {$y + 0.145}]
}
