# Drawing helpers for the MEISA core: kit devices placed by their terminals, wires and vias

namespace eval draw {
    variable top {}
    variable shape
    array set shape {}
}

# A new cell to draw in
proc draw::start {name} {
    variable top $name
    cellname create $name
    load $name
}

# Coordinates on Magic's 5 nm grid, in microns
proc draw::grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc draw::rect {layer x1 y1 x2 y2} {
    set left [draw::grid [expr {min($x1, $x2)}]]
    set right [draw::grid [expr {max($x1, $x2)}]]
    set bottom [draw::grid [expr {min($y1, $y2)}]]
    set top [draw::grid [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# A straight wire from one point to another, with square ends half its width long
proc draw::wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    foreach name {x1 y1 x2 y2} {
        set $name [draw::grid [set $name]]
    }
    if {$x1 != $x2 && $y1 != $y2} {
        error "wire on $layer from ($x1, $y1) to ($x2, $y2) is not straight"
    }
    draw::rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# Vias by the kit's rules: a 0.2 um cut region, and the 0.05 um end caps of each metal along the
# direction given (h: the lower metal's caps left and right, the upper metal's above and below)
proc draw::via {level x y {direction h}} {
    set x [draw::grid $x]
    set y [draw::grid $y]
    set half 0.1
    set cap 0.145
    set lower [lindex {- m1 m2 m3 m4} $level]
    set upper [lindex {- m2 m3 m4 m5} $level]
    set cut [lindex {- via1 via2 via3 via4} $level]
    draw::rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    if {$direction eq "h"} {
        draw::rect $lower [expr {$x - $cap}] [expr {$y - $half - 0.005}] [expr {$x + $cap}] [expr {$y + $half + 0.005}]
        draw::rect $upper [expr {$x - $half}] [expr {$y - $cap}] [expr {$x + $half}] [expr {$y + $cap}]
    } else {
        draw::rect $lower [expr {$x - $half - 0.005}] [expr {$y - $cap}] [expr {$x + $half + 0.005}] [expr {$y + $cap}]
        draw::rect $upper [expr {$x - $cap}] [expr {$y - $half}] [expr {$x + $cap}] [expr {$y + $half}]
    }
}

# Vias from metal $from up to metal $to at one point, each level capped across the one below
proc draw::stack {from to x y} {
    set x [draw::grid $x]
    set y [draw::grid $y]
    for {set level $from} {$level < $to} {incr level} {
        draw::via $level $x $y [expr {$level % 2 ? "h" : "v"}]
    }
}

proc draw::label {text layer x y {port 0}} {
    box values [draw::grid $x]um [draw::grid $y]um [draw::grid $x]um [draw::grid $y]um
    ::magic::label $text c $layer
    if {$port} {
        select clear
        select area label
        port make
        select clear
    }
}

# The kit's generated MOS cell for these sizes, made once, and its terminals relative to its
# origin: contact centres from left to right (drain first), their height, and the gate contact.
proc draw::mos_cell {model w l nf gate {reach 0.22}} {
    variable top
    variable shape
    set key [list $model $w $l $nf $gate $reach]
    if {[info exists shape($key)]} {
        return $shape($key)
    }
    set above [expr {$gate eq "top"}]
    set cell [magic::gencell_makecell sg13g2::$model w $w l $l nf $nf m 1 guard 0 \
        topc $above botc [expr {!$above}] viasrc 0 viadrn 0 viagate 0 doports 0 conn_gates 1 \
        gate_to_polycont $reach]
    load $cell
    set contact [expr {[string match *pmos $model] ? "pdc" : "ndc"}]
    set diffusion [expr {[string match *pmos $model] ? "pdiff" : "ndiff"}]
    foreach layer [list $contact pc $diffusion] {
        select clear
        box values -50um -50um 50um 50um
        select area $layer
        set found($layer) [select bbox]
    }
    select clear
    load $top
    lassign $found($contact) x1 y1 x2 y2
    set pitch [expr {($x2 - $x1 - 0.16) / $nf}]
    set contacts {}
    for {set index 0} {$index <= $nf} {incr index} {
        lappend contacts [expr {$x1 + 0.08 + $index * $pitch}]
    }
    lassign $found(pc) g1 gy1 g2 gy2
    set shape($key) [dict create cell $cell contacts $contacts y1 $y1 y2 $y2 \
        gx [expr {($g1 + $g2) / 2.0}] gy [expr {($gy1 + $gy2) / 2.0}] gx1 $g1 gx2 $g2 \
        diffusion $found($diffusion)]
    return $shape($key)
}

# Place a kit MOS with the middle of its diffusion contacts at x and its gate contact at y. Returns a dict of absolute terminal
# places: d, s (lists of contact centre x, drain first), y (contact centre height), y1 y2
# (contact extent), gx gy (gate contact centre), and the diffusion box. flip mirrors left-right,
# which puts the first drain on the right.
proc draw::mos {model w l x y args} {
    set options [dict merge {nf 1 flip 0 gate top reach 0.22} $args]
    dict with options {}
    set fingerw [expr {$w / $nf}]
    set relative [draw::mos_cell $model [draw::grid $fingerw] $l $nf $gate $reach]
    set sign [expr {$flip ? -1 : 1}]
    set contacts [dict get $relative contacts]
    set middle [expr {([lindex $contacts 0] + [lindex $contacts end]) / 2.0}]
    set ox [draw::grid [expr {$x - $sign * $middle}]]
    set oy [draw::grid [expr {$y - [dict get $relative gy]}]]
    box values 0 0 0 0
    if {$flip} {
        getcell [dict get $relative cell] child 0 0 parent ${ox}um ${oy}um h
    } else {
        getcell [dict get $relative cell] child 0 0 parent ${ox}um ${oy}um
    }
    # contacts alternate drain, source, drain from the first drain
    set drains {}
    set sources {}
    set index 0
    foreach cx [dict get $relative contacts] {
        if {$index % 2} {
            lappend sources [expr {$ox + $sign * $cx}]
        } else {
            lappend drains [expr {$ox + $sign * $cx}]
        }
        incr index
    }
    lassign [dict get $relative diffusion] dx1 dy1 dx2 dy2
    set ddx1 [expr {$ox + $sign * $dx1}]
    set ddx2 [expr {$ox + $sign * $dx2}]
    return [dict create d $drains s $sources \
        y [expr {$oy + ([dict get $relative y1] + [dict get $relative y2]) / 2.0}] \
        y1 [expr {$oy + [dict get $relative y1]}] y2 [expr {$oy + [dict get $relative y2]}] \
        gx [expr {$ox + $sign * [dict get $relative gx]}] gy $y gx1 [expr {$ox + $sign * [dict get $relative gx1]}] \
        gx2 [expr {$ox + $sign * [dict get $relative gx2]}] \
        diffusion [list [expr {min($ddx1, $ddx2)}] [expr {$oy + $dy1}] [expr {max($ddx1, $ddx2)}] [expr {$oy + $dy2}]]]
}

# Gate contact height that puts the diffusion's bottom edge at $bottom
proc draw::gate_for {model w l nf gate bottom} {
    set relative [draw::mos_cell $model [draw::grid [expr {$w / $nf}]] $l $nf $gate]
    return [expr {$bottom - [lindex [dict get $relative diffusion] 1] + [dict get $relative gy]}]
}

# TopVia1 from Metal5 to TopMetal1 near (x, y). Magic cuts TopVia1 only on a fixed 0.84 um
# grid, so the via moves to the nearest grid place, where one cut fits; returns that place.
proc draw::topvia {x y} {
    set x [expr {round(($x - 0.21) / 0.84) * 0.84 + 0.21}]
    set y [expr {round(($y - 0.21) / 0.84) * 0.84 + 0.21}]
    draw::rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    draw::rect m5 [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
    draw::rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    return [list [draw::grid $x] [draw::grid $y]]
}

# A capacitor under 2 um keeps no margin between its plate and its contact, which needs 1.14 um
# for one TopVia1 of the MIM (MIM.h).
proc draw::mim {w l x y} {
    variable top
    variable shape
    set key [list cap_cmim $w $l]
    if {![info exists shape($key)]} {
        set margin [expr {min($w, $l) < 2.0 ? 0.0 : 0.2}]
        set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $l wmin $w lmin $l nx 1 ny 1 doports 0 \
            cap_surround $margin]
        load $top
        set shape($key) $cell
    }
    box values 0 0 0 0
    getcell $shape($key) child 0 0 parent [draw::grid $x]um [draw::grid $y]um
    return [list $x $y]
}

# Small devices in two rows, PMOS over NMOS between a vss rail below and a vdd rail above, at
# most one of each to a column: {name model w l flip drain gate source}. A terminal on a rail
# goes straight to it; any other steps aside to a Metal2 line 0.6 um left or right of its
# column and runs to its net's Metal3 track in the channel, tracks listing the nets from the
# bottom up. Returns the track heights, the box, the rails and the devices.
proc draw::pair_block {x0 y0 columns tracks {pitch 1.8}} {
    set rail 0.4
    set count [llength $columns]
    set width [expr {($count - 1) * $pitch + 2.4}]
    set x1 [expr {$x0 + $width}]
    set used {}

    # NMOS row on a common bottom edge
    set bottom [expr {$y0 + 0.8}]
    set placed {}
    set top_gate $bottom
    foreach column $columns index [lsearch -all $columns *] {
        set c [expr {$x0 + 1.2 + $index * $pitch}]
        set n [lindex $column 1]
        if {$n eq {}} {
            continue
        }
        lassign $n name model w l flip
        set gy [draw::gate_for $model $w $l 1 top $bottom]
        dict set placed $name [draw::mos $model $w $l $c $gy flip $flip gate top]
        set top_gate [expr {max($top_gate, $gy)}]
    }

    # channel tracks, then the PMOS row with its gate contacts on one line
    set level {}
    set y [expr {$top_gate + 0.45}]
    foreach net $tracks {
        dict set level $net $y
        set y [expr {$y + 0.5}]
    }
    set pgate [expr {$y - 0.05}]
    set ptop $pgate
    set pbottom 1e9
    foreach column $columns index [lsearch -all $columns *] {
        set c [expr {$x0 + 1.2 + $index * $pitch}]
        set p [lindex $column 0]
        if {$p eq {}} {
            continue
        }
        lassign $p name model w l flip
        set device [draw::mos $model $w $l $c $pgate flip $flip gate bottom]
        dict set placed $name $device
        lassign [dict get $device diffusion] - dy1 - dy2
        set ptop [expr {max($ptop, $dy2)}]
        set pbottom [expr {min($pbottom, $dy1)}]
    }
    set vdd [expr {$ptop + 0.45 + $rail / 2}]
    set vss [expr {$y0 + $rail / 2}]

    # terminals
    foreach column $columns index [lsearch -all $columns *] {
        set c [expr {$x0 + 1.2 + $index * $pitch}]
        set gates {}
        foreach side {0 1} device [lrange $column 0 1] {
            if {$device eq {}} {
                continue
            }
            lassign $device name model w l flip drain gate source
            set shape [dict get $placed $name]
            set cy [dict get $shape y]
            set supply [expr {$side ? "vss" : "vdd"}]
            set ry [expr {$side ? $vss : $vdd}]
            foreach net [list $drain $source] cx [list [dict get $shape d] [dict get $shape s]] {
                if {$net eq $supply} {
                    draw::wire m1 0.16 $cx $cy $cx $ry
                    continue
                }
                set slot [expr {$cx < $c ? $c - 0.6 : $c + 0.6}]
                set ty [dict get $level $net]
                draw::wire m1 0.21 $cx $cy $slot $cy
                draw::via 1 $slot $cy h
                draw::wire m2 0.2 $slot $cy $slot $ty
                draw::via 2 $slot $ty v
                lappend used [list m2 $slot [expr {min($cy, $ty)}] [expr {max($cy, $ty)}] $net]
            }
            dict set gates $side [list $gate [dict get $shape gy]]
        }

        # a gate shared by the column's two devices is one Metal1 line through the channel
        set nets [lsort -unique [lmap {side pair} $gates {lindex $pair 0}]]
        if {[llength $nets] == 1 && [dict size $gates] == 2} {
            set runs [list [list [lindex [dict get $gates 1] 1] [lindex [dict get $gates 0] 1] $nets]]
        } else {
            set runs [lmap {side pair} $gates {list [lindex $pair 1] [dict get $level [lindex $pair 0]] [lindex $pair 0]}]
        }
        foreach run $runs {
            lassign $run ya yb net
            draw::wire m1 0.16 $c $ya $c $yb
            lappend used [list m1 $c [expr {min($ya, $yb)}] [expr {max($ya, $yb)}] $net]
            set ty [dict get $level $net]
            draw::stack 1 3 $c $ty
            draw::rect m2 [expr {$c - 0.28}] [expr {$ty - 0.13}] [expr {$c + 0.28}] [expr {$ty + 0.13}]
        }
    }
    draw::overlaps $used

    # tracks, rails, taps and well
    dict for {net y} $level {
        draw::wire m3 0.2 [expr {$x0 + 0.2}] $y [expr {$x1 - 0.2}] $y
    }
    draw::rails $x0 $x1 $vss $vdd $rail
    draw::rect nwell $x0 [expr {$pbottom - 0.31}] $x1 [expr {$vdd + $rail / 2 + 0.31}]
    return [dict create tracks $level box [list $x0 $y0 $x1 [expr {$vdd + $rail / 2}]] vss $vss vdd $vdd devices $placed]
}

# Metal1 rails with their substrate and well taps
proc draw::rails {x0 x1 vss vdd rail} {
    set half [expr {$rail / 2}]
    draw::rect m1 $x0 [expr {$vss - $half}] $x1 [expr {$vss + $half}]
    draw::rect m1 $x0 [expr {$vdd - $half}] $x1 [expr {$vdd + $half}]
    draw::rect psd [expr {$x0 + 0.3}] [expr {$vss - 0.15}] [expr {$x1 - 0.3}] [expr {$vss + 0.15}]
    draw::rect nsd [expr {$x0 + 0.3}] [expr {$vdd - 0.15}] [expr {$x1 - 0.3}] [expr {$vdd + 0.15}]
    for {set x [expr {$x0 + 0.6}]} {$x < $x1 - 0.5} {set x [expr {$x + 0.6}]} {
        draw::rect psc [expr {$x - 0.08}] [expr {$vss - 0.08}] [expr {$x + 0.08}] [expr {$vss + 0.08}]
        draw::rect nsc [expr {$x - 0.08}] [expr {$vdd - 0.08}] [expr {$x + 0.08}] [expr {$vdd + 0.08}]
    }
}

# Two wires of different nets on one vertical line must not overlap
proc draw::overlaps {used} {
    foreach a $used {
        foreach b $used {
            lassign $a layer x y1 y2 net
            lassign $b other ox oy1 oy2 onet
            if {$layer eq $other && abs($x - $ox) < 0.42 && $net ne $onet && $y1 < $oy2 + 0.45 && $oy1 < $y2 + 0.45} {
                error "$layer of $net and $onet cross at x = $x, y = $y1 to $y2 and $oy1 to $oy2"
            }
        }
    }
}
