# Column slice: two bitcells on a shared vdd rail, precharge and write, sense amplifier

namespace eval column_slice {}

proc column_slice::draw {} {
    draw::start column_slice

    # trim array at the bottom, the sense amplifier above it, the output latch and the
    # precharge above that
    set trim [trim_array::draw 0 0 27.0 34.5]
    lassign [dict get $trim box] - - - trimtop
    set sa [sense_amp::draw_core 14.0 [expr {$trimtop + 1.2}]]
    set tracks [dict get $sa tracks]
    lassign [dict get $sa box] - - - satop
    set y [expr {$satop + 1.0}]
    set pw [precharge_write::draw 0 $y]
    set logic [sense_amp::draw_logic 12.0 $y]
    lassign [dict get $pw box] - - - pwtop
    lassign [dict get $logic box] lx0 - lx1 ltop

    # bitcells, the upper one mirrored about the shared vdd rail
    set cy [expr {max($pwtop, $ltop) + 1.2}]
    set height $warh12t::height
    box values 0 0 0 0
    getcell warh12t child 0 0 parent 0um [draw::grid $cy]um
    getcell warh12t child 0 0 parent 0um [draw::grid [expr {$cy + 2 * $height}]]um v

    # bitlines down through the precharge to the amplifier's inputs on Metal4
    foreach {net x} $warh12t::bitline {
        draw::stack 2 4 $x [expr {$cy + 0.6}]
        draw::rect m3 [expr {$x - 0.1}] [expr {$cy + 0.2}] [expr {$x + 0.1}] [expr {$cy + 0.95}]
        draw::wire m4 0.2 $x [expr {$cy + 0.6}] $x [dict get $tracks $net]
        draw::via 3 $x [dict get $pw tracks $net] h
        draw::via 3 $x [dict get $tracks $net] h
    }

    set lines [concat [dict get $trim lines] [dict get $sa lines]]

    # latch outputs up to the output buffers
    set xend [dict get $sa xend]
    foreach net {outn outp} x [list [expr {$xend - 0.8}] [expr {$xend - 0.2}]] {
        set from [dict get $tracks $net]
        set to [dict get $logic tracks $net]
        draw::via 3 $x $from h
        draw::wire m4 0.2 $x $from $x $to
        draw::via 3 $x $to h
    }

    # switch gate drivers beside the output latch, above the amplifier's tracks, which the
    # latch outputs leave on Metal4 beneath them, and their supplies from the amplifier's vss
    # rail and the output latch's vdd rail. dn, dp, sae and the gate lines go down to the
    # trim array on Metal4 right of the amplifier, clear of the vss line at ix0 - 0.4.
    set ix0 [expr {$lx1 + 1.5}]
    set inverters [trim_array::draw_drivers $ix0 [expr {$satop + 1.0}]]
    set x [expr {$xend + 0.3}]
    foreach net {dn dp sae} {
        if {abs($x - ($ix0 - 0.4)) < 0.45} {
            set x [expr {$x + 0.5}]
        }
        set from [dict get $tracks $net]
        set to [dict get $trim tracks $net]
        draw::wire m3 0.2 $xend $from [expr {$x + 0.1}] $from
        draw::via 3 $x $from h
        draw::wire m4 0.2 $x $from $x $to
        draw::via 3 $x $to h
        lappend lines [list m4 $x [expr {min($from, $to)}] [expr {max($from, $to)}] $net]
        set x [expr {$x + 0.5}]
    }
    dict for {net y} [dict get $inverters tracks] {
        if {[string match trim? $net]} {
            continue
        }
        if {abs($x - ($ix0 - 0.4)) < 0.45} {
            set x [expr {$x + 0.5}]
        }
        set ty [dict get $trim tracks $net]
        draw::via 3 $x $y h
        draw::wire m4 0.2 $x $y $x $ty
        draw::via 3 $x $ty h
        lappend lines [list m4 $x $ty $y $net]
        set x [expr {$x + 0.5}]
    }
    if {$x > [dict get $trim xend] - 0.3} {
        error "the trim array's tracks end at [dict get $trim xend], short of the lines down to them"
    }
    foreach net {outn outp} x [list [expr {$xend - 0.8}] [expr {$xend - 0.2}]] {
        lappend lines [list m4 $x [dict get $tracks $net] [dict get $logic tracks $net] $net]
    }
    foreach {net x} $warh12t::bitline {
        lappend lines [list m4 $x [dict get $tracks $net] [expr {$cy + 0.6}] $net]
    }
    draw::overlaps $lines
    set ivss [dict get $inverters vss]
    draw::rect m1 [expr {$ix0 - 0.8}] [expr {$ivss - 0.2}] [expr {$ix0 + 0.2}] [expr {$ivss + 0.2}]
    set vss [dict get $sa vss]
    draw::rect m1 [dict get $sa xend] [expr {$vss - 0.2}] [expr {$ix0 + 0.2}] [expr {$vss + 0.2}]
    draw::stack 1 5 [expr {$ix0 - 0.4}] $vss
    foreach layer {m2 m3 m4} {
        draw::rect $layer [expr {$ix0 - 0.55}] [expr {$vss - 0.25}] [expr {$ix0 - 0.25}] [expr {$vss + 0.25}]
    }
    draw::rect m5 [expr {$ix0 - 0.9}] [expr {$vss - 0.5}] [expr {$ix0 + 0.1}] [expr {$ivss + 0.2}]
    draw::stack 1 5 [expr {$ix0 - 0.4}] $ivss
    foreach layer {m2 m3 m4} {
        draw::rect $layer [expr {$ix0 - 0.8}] [expr {$ivss - 0.2}] [expr {$ix0 - 0.0}] [expr {$ivss + 0.2}]
    }
    set lvdd [dict get $logic vdd]
    set ivdd [dict get $inverters vdd]
    set sx [expr {$ix0 - 1.2}]
    draw::rect m1 [expr {$lx1 - 0.2}] [expr {$lvdd - 0.2}] [expr {$sx + 0.2}] [expr {$lvdd + 0.2}]
    draw::wire m2 0.3 $sx $lvdd $sx $ivdd
    draw::via 1 $sx $lvdd h
    draw::rect m1 [expr {$sx - 0.2}] [expr {$ivdd - 0.2}] [expr {$ix0 + 0.2}] [expr {$ivdd + 0.2}]
    draw::via 1 $sx $ivdd h

    # supplies: vss on a Metal1 strap and vdd on a Metal2 strap at the left edge
    set rails {}
    lappend rails vdd [dict get $trim vdd]
    lappend rails vss [dict get $sa vss] vdd [dict get $sa vdd] vss [dict get $pw vss] vdd [dict get $pw vdd]
    lappend rails vss $cy vdd [expr {$cy + $height}] vss [expr {$cy + 2 * $height}]
    set low [dict get $sa vss]
    set high [expr {$cy + 2 * $height}]
    draw::rect m1 -1.2 [expr {$low - 0.2}] -0.8 [expr {$high}]

    # the trim array's vss plate to the vss strap
    lassign [dict get $trim vss_plate] - py1 py2
    set py [expr {($py1 + $py2) / 2}]
    draw::rect m1 -1.2 [expr {$py - 0.2}] -0.8 $low
    draw::stack 1 5 -1.0 $py
    foreach layer {m2 m3 m4} {
        draw::rect $layer -1.15 [expr {$py - 0.25}] -0.85 [expr {$py + 0.25}]
    }
    draw::rect m2 -0.55 [dict get $trim vdd] -0.25 [expr {$cy + $height}]
    foreach {net y} $rails {
        if {$net eq "vss"} {
            set inner [expr {abs($y - $cy) < 0.01 ? $y + 0.175 : ($y > $cy ? $y - 0.175 : $y)}]
            draw::rect m1 -1.2 [expr {$inner - 0.15}] 1.3 [expr {$inner + 0.15}]
        } else {
            set inner [expr {$y > $cy ? $y : $y}]
            draw::rect m1 -0.6 [expr {$inner - 0.15}] 1.3 [expr {$inner + 0.15}]
            draw::via 1 -0.4 $inner h
        }
    }
    draw::rect m1 9.5 [expr {[dict get $pw vss] - 0.2}] 12.1 [expr {[dict get $pw vss] + 0.2}]
    set sx [expr {$lx0 - 0.15}]
    draw::wire m2 0.3 $sx [dict get $sa vdd] $sx [dict get $logic vdd]
    draw::via 1 $sx [dict get $sa vdd] h
    draw::rect m1 [expr {$lx0 - 0.4}] [expr {[dict get $logic vdd] - 0.2}] [expr {$lx0 + 0.2}] [expr {[dict get $logic vdd] + 0.2}]
    draw::via 1 $sx [dict get $logic vdd] h

    # ports
    foreach {net block} {pre_n pw wr_en pw din pw} {
        draw::label $net m3 1.0 [dict get $pw tracks $net] 1
    }
    draw::label sae m3 2.0 [dict get $tracks sae] 1
    draw::label sa_out m3 [expr {$lx0 + 1.0}] [dict get $logic tracks sa_out] 1
    draw::label bl m4 [lindex $warh12t::bitline 1] [expr {$cy - 0.3}] 1
    draw::label blb m4 [lindex $warh12t::bitline 3] [expr {$cy - 0.3}] 1
    foreach wy [list [expr {$cy + [dict get $warh12t::level w] - 0.03}] [expr {$cy + 2 * $height - [dict get $warh12t::level w] + 0.03}]] {
        draw::rect m3 2.8 [expr {$wy - 0.1}] 3.2 [expr {$wy + 0.1}]
    }
    draw::label wl0 m3 3.0 [expr {$cy + [dict get $warh12t::level w] - 0.03}] 1
    draw::label wl1 m3 3.0 [expr {$cy + 2 * $height - [dict get $warh12t::level w] + 0.03}] 1
    draw::label vss m1 -1.0 [expr {$low + 0.5}] 1
    draw::label vdd m2 -0.4 [expr {[dict get $sa vdd] + 0.5}] 1
    for {set k 0} {$k < $trim_array::bits} {incr k} {
        draw::label trim$k m3 [expr {$ix0 + 1.0}] [dict get $inverters tracks trim$k] 1
    }
    return column_slice
}
