# Trim array: unit switches, their capacitors and plate bleeders, and the switch gate drivers
#
# Bit k moves its capacitance between the latch outputs through 2^k unit switches a side. The
# switches to outp stand in the upper row and those to outn in the lower row, a mirror image,
# so that both sides of a bit see the same layout; the sources of a bit meet between the rows
# as its top plate node top<k>. The capacitors sit in two rows above: the series stacks of
# bits 0 and 1 over their bleeders, the parallel groups of bits 2 to 4 above those.

namespace eval trim_array {
    # device sizes of cells/trim_array.sp: model w l fingers
    variable size {
        xinv {sg13_lv_pmos 0.15 0.13 1 sg13_lv_nmos 0.15 0.13 1}
        xsw {sg13_lv_pmos 0.15 0.13 1}
        xbleed {sg13_lv_pmos 0.15 0.13 1}
        xc {cap_cmim 1.145 1.145}
    }
    variable bits 5
    # capacitors of each bit: squares in series (a stack) or in parallel (a group)
    variable caps {{series 4} {series 2} {parallel 1} {parallel 2} {parallel 4}}
    # order of the bits along the rows, chosen so that each bit's capacitors lie near it
    variable order {0 2 3 4 1}
    variable unit_pitch 1.1
}

# The next place on Magic's 0.84 um TopVia1 grid at or after x
proc trim_array::on_grid {x} {
    return [expr {ceil(($x - 0.21) / 0.84 - 1e-6) * 0.84 + 0.21}]
}

# Switches, bleeders and capacitors, lower left at (x0, y0), tracks reaching xend at least.
# Returns the tracks {net y}, the box, the tie rail, the Metal4 lines that others must keep
# clear of and the capacitors' vss bar.
proc trim_array::draw {x0 y0 xend} {
    variable size
    variable bits
    variable caps
    variable order
    variable unit_pitch

    # complements and outn below the rows, the drivers' outputs and outp above
    set y [expr {$y0 + 0.4}]
    for {set k [expr {$bits - 1}]} {$k >= 0} {incr k -1} {
        dict set track trimb$k $y
        set y [expr {$y + 0.5}]
    }
    dict set track outn $y
    set ly [expr {$y + 0.9}]
    set upper_y [expr {$ly + 1.0}]
    set middle [expr {($ly + $upper_y) / 2}]
    lassign [dict get $size xsw] model w l
    lassign [dict get $size xc] - cw
    set lower_shape [draw::mos_cell $model $w $l 1 bottom]
    set upper_shape [draw::mos_cell $model $w $l 1 top]
    set lower_gate [expr {$ly - ([dict get $lower_shape y1] + [dict get $lower_shape y2]) / 2 + [dict get $lower_shape gy]}]
    set upper_gate [expr {$upper_y - ([dict get $upper_shape y1] + [dict get $upper_shape y2]) / 2 + [dict get $upper_shape gy]}]
    set y [expr {$upper_gate + 0.5}]
    dict set track outp $y
    for {set k 0} {$k < $bits} {incr k} {
        set y [expr {$y + 0.5}]
        dict set track trimd$k $y
    }
    set vdd [expr {$y + 0.8}]

    # capacitor rows on the TopVia1 grid: stacks low over the bleeders, groups above
    set bleed_y [expr {$vdd + 0.9}]
    set stack_y [trim_array::on_grid [expr {$bleed_y + 1.8}]]
    set group_y [expr {$stack_y + 4 * 0.84}]

    # bits along the rows; a bit's first source is where its top plate node rises to its island
    set cursor [expr {$x0 + 0.7}]
    set free [dict create stack [expr {$x0 + 0.9}] parallel [expr {$x0 + 0.9}]]
    set lines {}
    set links {}
    set plates {}
    foreach k $order {
        set n [expr {1 << $k}]
        lassign [lindex $caps $k] kind count
        set row [expr {$kind eq "series" ? "stack" : "parallel"}]
        set cy [expr {$row eq "stack" ? $stack_y : $group_y}]
        set island [trim_array::on_grid [expr {max([dict get $free $row], $cursor + 1.1 + 0.285)}]]
        set first [expr {$island - 0.285}]
        dict set rx $k [expr {$first - 0.6 - 0.285}]
        set sources {}
        for {set i 0} {$i < $n} {incr i} {
            set c [expr {$first + $i * $unit_pitch}]
            dict lappend lower $k [draw::mos $model $w $l $c $lower_gate gate bottom]
            set shape [draw::mos $model $w $l $c $upper_gate gate top]
            dict lappend upper $k $shape
            lappend sources [dict get $shape s]
        }
        set cursor [expr {$first + ($n - 1) * $unit_pitch + 0.7}]
        dict set source $k $sources

        # the top plate node: sources joined across the middle, up to the island on Metal4
        foreach cx $sources {
            draw::wire m2 0.2 $cx $ly $cx $upper_y
            draw::via 2 $cx $middle v
        }
        draw::wire m3 0.2 [lindex $sources 0] $middle [lindex $sources end] $middle
        lassign [draw::topvia $island $cy] island
        draw::via 3 $island $middle h
        draw::rect m3 [expr {$island - 0.4}] [expr {$middle - 0.1}] [expr {$island + 0.4}] [expr {$middle + 0.1}]
        draw::wire m4 0.2 $island $middle $island $cy
        draw::via 4 $island $cy v
        lappend lines [list m4 $island $middle $cy top$k]

        # capacitors to the right of the island
        set x [expr {$island + 2.25}]
        draw::rect m6 [expr {$island - 0.82}] [expr {$cy - 0.82}] $x [expr {$cy + 0.82}]
        if {$kind eq "parallel"} {
            for {set i 0} {$i < $count} {incr i} {
                draw::mim $cw $cw [expr {$x + $i * 2.6}] $cy
            }
            set last [expr {$x + ($count - 1) * 2.6}]
            draw::rect m6 $x [expr {$cy - 0.82}] [expr {$last + 0.82}] [expr {$cy + 0.82}]
            lappend plates [list [expr {$x - 1.175}] [expr {$cy - 1.175}] [expr {$last + 1.175}] [expr {$cy + 1.175}]]
        } else {
            # each square's bottom plate meets the next one's top plate through TopVia1 on a
            # link, where a bleeder holds the inner node
            for {set i 0} {$i < $count} {incr i} {
                draw::mim $cw $cw $x $cy
                if {$i == $count - 1} {
                    lappend plates [list [expr {$x - 1.175}] [expr {$cy - 1.175}] [expr {$x + 1.175}] [expr {$cy + 1.175}]]
                    break
                }
                lassign [draw::topvia [trim_array::on_grid [expr {$x + 3.28}]] $cy] link
                draw::rect m5 [expr {$x + 1.0}] [expr {$cy - 0.45}] $link [expr {$cy + 0.45}]
                set next [expr {$link + 2.25}]
                draw::rect m6 $link [expr {$cy - 0.82}] $next [expr {$cy + 0.82}]
                lappend links [list $link $cy mid${k}_$i]
                set x $next
            }
            set last $x
        }
        dict set free $row [expr {$last + 0.82 + 1.64 + 0.82}]
    }
    set xend [expr {max($xend, $cursor + 0.3, [dict get $free stack], [dict get $free parallel])}]

    # bleeders under the links: drain up to the link, gate and source on vdd
    lassign [dict get $size xbleed] bmodel bw bl
    foreach link $links {
        lassign $link x cy net
        set shape [draw::mos $bmodel $bw $bl [expr {$x + 0.285}] [expr {$bleed_y + 0.4}] gate top]
        set dx [dict get $shape d]
        set sx [dict get $shape s]
        set by [dict get $shape y]
        if {abs($dx - $x) > 0.01} {
            error "bleeder of $net misses its link at $x"
        }
        draw::rect m1 [expr {$dx - 0.145}] [expr {$by - 0.34}] [expr {$dx + 0.145}] [expr {$by + 0.08}]
        draw::via 1 $dx [expr {$by - 0.03}] h
        draw::wire m2 0.2 $dx [expr {$by - 0.03}] $dx $cy
        draw::stack 2 5 $dx $cy
        draw::rect m3 [expr {$dx - 0.4}] [expr {$cy - 0.1}] [expr {$dx + 0.4}] [expr {$cy + 0.1}]
        draw::rect m4 [expr {$dx - 0.1}] [expr {$cy - 0.4}] [expr {$dx + 0.1}] [expr {$cy + 0.4}]
        draw::rect m1 [expr {$sx - 0.145}] [expr {$by - 0.08}] [expr {$sx + 0.145}] [expr {$by + 0.34}]
        draw::wire m1 0.16 [dict get $shape gx] [dict get $shape gy] [expr {$sx + 0.065}] [dict get $shape gy]
        draw::wire m1 0.16 [expr {$sx + 0.065}] [dict get $shape gy] [expr {$sx + 0.065}] $by
        draw::wire m1 0.16 $sx $by $sx $vdd
        lappend lines [list m4 $dx [expr {$cy - 0.4}] [expr {$cy + 0.4}] $net]
    }

    # switch terminals: drains out to outp and outn, gates joined a bit at a time to its driver
    foreach k $order {
        foreach row {lower upper} net [list outn outp] gatenet [list trimb$k trimd$k] sign {1 -1} {
            set shapes [dict get [set $row] $k]
            foreach shape $shapes {
                set cy [dict get $shape y]
                foreach cx [list [dict get $shape d] [dict get $shape s]] {
                    draw::rect m1 [expr {$cx - 0.145}] [expr {$cy - 0.08 - ($sign > 0 ? 0 : 0.26)}] \
                        [expr {$cx + 0.145}] [expr {$cy + 0.08 + ($sign > 0 ? 0.26 : 0)}]
                    draw::via 1 $cx [expr {$cy + 0.03 * $sign}] h
                }
                set cx [dict get $shape d]
                draw::wire m2 0.2 $cx [expr {$cy + 0.03 * $sign}] $cx [dict get $track $net]
                draw::via 2 $cx [dict get $track $net] v
            }
            set gy [dict get [lindex $shapes 0] gy]
            set x [dict get $rx $k]
            draw::wire m1 0.16 $x $gy [dict get [lindex $shapes end] gx] $gy
            sense_amp::riser $x $gy [dict get $track $gatenet]
        }
    }

    # tracks, the well and its tie rail, and the capacitors' vss plates joined above the rows
    dict for {net y} $track {
        draw::wire m3 0.2 [expr {$x0 + 0.3}] $y $xend $y
    }
    draw::rect m1 $x0 [expr {$vdd - 0.2}] $xend [expr {$vdd + 0.2}]
    draw::rect nsd [expr {$x0 + 0.3}] [expr {$vdd - 0.15}] [expr {$xend - 0.3}] [expr {$vdd + 0.15}]
    for {set x [expr {$x0 + 0.6}]} {$x < $xend - 0.5} {set x [expr {$x + 0.6}]} {
        draw::rect nsc [expr {$x - 0.08}] [expr {$vdd - 0.08}] [expr {$x + 0.08}] [expr {$vdd + 0.08}]
    }
    lassign [dict get [lindex [dict get $lower 0] 0] diffusion] - nbottom
    draw::rect nwell $x0 [expr {$nbottom - 0.31}] [expr {$xend + 0.3}] [expr {$bleed_y + 1.3}]
    set top [expr {$group_y + 1.175 + 1.0}]
    foreach plate $plates {
        lassign $plate px1 py1 px2 py2
        draw::rect m5 $px1 $py1 $px2 $py2
        if {$py2 < $group_y} {
            # a stack's last plate reaches the bar past the groups' islands
            draw::rect m5 [expr {$px2 - 0.9}] $py1 $px2 $top
        }
    }
    set bar [list $x0 [expr {$top - 1.0}] $xend $top]
    draw::rect m5 {*}$bar
    foreach plate $plates {
        lassign $plate px1 py1 px2 py2
        if {$py2 > $group_y} {
            draw::rect m5 $px1 $py1 $px2 $top
        }
    }
    return [dict create tracks $track box [list $x0 $y0 $xend $top] vdd $vdd lines $lines bar $bar xend $xend]
}

# The switch gate drivers: for each bit an inverter to trimb and a second one to trimd, each
# with one unit's width per unit switch; lower left at (x0, y0)
proc trim_array::draw_drivers {x0 y0} {
    variable size
    variable bits
    lassign [dict get $size xinv] pmodel pw pl - nmodel nw nl
    set columns {}
    set tracks {}
    for {set k 0} {$k < $bits} {incr k} {
        set n [expr {1 << $k}]
        set p [expr {$pw * $n}]
        set q [expr {$nw * $n}]
        lappend columns [list [list xinvp$k $pmodel $p $pl 0 trimb$k trim$k vdd] [list xinvn$k $nmodel $q $nl 0 trimb$k trim$k vss]]
        lappend columns [list [list xdrvp$k $pmodel $p $pl 0 trimd$k trimb$k vdd] [list xdrvn$k $nmodel $q $nl 0 trimd$k trimb$k vss]]
        lappend tracks trim$k trimb$k trimd$k
    }
    return [draw::pair_block $x0 $y0 $columns $tracks]
}
