# Trim array: the cap_cmim units over a row of switches, and the switch gate drivers
#
# Bit k owns a block of 2^k units whose bottom plates are one Metal5 plate, the bit's switched
# node top_k, right over its two switches. The divider units stand on the vss plate at the left
# end. One TopMetal1 sheet over every unit joins all top plates, the middle node mid, and
# reaches its precharge device through a Metal5 island at the right end.

namespace eval trim_array {
    # device sizes of cells/trim_array.sp: model w l fingers
    variable size {
        xinv {sg13_lv_pmos 4 0.13 1 sg13_lv_nmos 2 0.13 1}
        xrst {sg13_lv_pmos 1.2 0.13 1}
    }
    variable bits 5

    # switch width of bit 0, doubled for each bit above
    variable base 0.15

    # units: the kit's smallest legal cap_cmim, their pitch on one plate, and between two plates
    variable unit 1.145
    variable pitch 1.75
    variable apart 2.6

    # columns of each bit's block, bit 0 first, and their order from the left
    variable columns {1 1 2 4 8}
    variable order {4 0 3 2 1}

    # divider units between mid and vss
    variable divider 10
}

# The first place at or above value where Magic can cut a TopVia1, as in draw::topvia
proc trim_array::grid_above {value} {
    expr {ceil(($value - 0.21) / 0.84 - 1e-6) * 0.84 + 0.21}
}

# A single-finger PMOS of the row with its contacts centred on row_y; x is the middle of its
# contacts. Returns draw::mos's terminals.
proc trim_array::device {w x row_y gate flip} {
    set cell [draw::mos_cell sg13_lv_pmos [draw::grid $w] 0.13 1 $gate 0.3]
    set centre [expr {([dict get $cell y1] + [dict get $cell y2]) / 2.0}]
    set gy [expr {$row_y - $centre + [dict get $cell gy]}]
    return [draw::mos sg13_lv_pmos $w 0.13 $x $gy gate $gate flip $flip reach 0.3]
}

# Contact pitch of a single-finger device of width w; under 0.3 um the kit widens the contacts'
# diffusion and spaces them further
proc trim_array::contact_pitch {w} {
    set cell [draw::mos_cell sg13_lv_pmos [draw::grid $w] 0.13 1 top 0.3]
    lassign [dict get $cell contacts] first second
    expr {$second - $first}
}

# Gate contact to its track: Metal1 across to the riser, then Metal2 to the track
proc trim_array::riser {gx gy rx ty} {
    draw::wire m1 0.21 [expr {min($gx, $rx)}] $gy [expr {max($gx, $rx)}] $gy
    draw::via 1 $rx $gy h
    draw::wire m2 0.2 $rx $gy $rx $ty
    draw::via 2 $rx $ty v
}

# A Metal1 pad of the layer's least area on a contact that its own bar does not cover
proc trim_array::pad {x y} {
    draw::rect m1 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
}

# Via stack from a contact up to Metal4, each level padded to the least metal area
proc trim_array::up {x y} {
    draw::stack 1 4 $x $y
    foreach layer {m2 m3 m4} {
        draw::rect $layer [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
    }
}

# Switches, precharge device and capacitors, lower left at (x0, y0), tracks reaching from xfrom
# to xend at least, for the lines that come down to them. Returns the tracks {net y}, the box,
# the vdd rail, the Metal4 lines that others must keep clear of, the vss plate, the right end of
# the units and that of the tracks.
proc trim_array::draw {x0 y0 xfrom xend} {
    variable size
    variable bits
    variable base
    variable unit
    variable pitch
    variable apart
    variable columns
    variable order
    variable divider

    # the row over the vdd rail; its tallest device, bit 4's, sets the room
    set vdd [expr {$y0 + 0.3}]
    set tallest [expr {$base * (1 << ($bits - 1))}]
    set cell [draw::mos_cell sg13_lv_pmos [draw::grid $tallest] 0.13 1 top 0.3]
    set reach [expr {[dict get $cell gy] - ([dict get $cell y1] + [dict get $cell y2]) / 2.0}]
    set row_y [expr {$vdd + 0.55 + $reach}]

    # two rows of units over the row, each bit's plate reaching down to its switches
    set row_a [expr {$row_y - 0.5}]
    set row_b [expr {$row_a + $pitch}]
    set plates_top [expr {$row_b + 1.175}]

    # tracks clear of the plates: the complements, dn and dp side by side with a free track on
    # either hand, the drivers' outputs and sae last. A plate over a track, or sae near one,
    # couples into its bit a charge that does not scale with the bit.
    set y [expr {max($plates_top + 0.4, $row_y + $reach + 0.55)}]
    for {set k [expr {$bits - 1}]} {$k >= 0} {incr k -1} {
        dict set track trimb$k $y
        set y [expr {$y + 0.5}]
    }
    set y [expr {$y + 0.5}]
    dict set track dn $y
    set y [expr {$y + 0.5}]
    dict set track dp $y
    set y [expr {$y + 0.5}]
    for {set k 0} {$k < $bits} {incr k} {
        set y [expr {$y + 0.5}]
        dict set track trimd$k $y
    }
    set y [expr {$y + 1.0}]
    dict set track sae $y

    # blocks from the left: the divider units on the vss plate, then the bits, bit 0 between
    # bit 4 and bit 3 so that only the largest bit lies beside the vss plate
    set lines {}
    set used {}
    set ends {}
    set cursor [expr {$x0 + 1.2 + $unit / 2}]
    set last [expr {$cursor + ($divider / 2 - 1) * $pitch}]
    foreach row [list $row_a $row_b] {
        for {set i 0} {$i < $divider / 2} {incr i} {
            draw::mim $unit $unit [expr {$cursor + $i * $pitch}] $row
        }
    }
    draw::rect m5 [expr {$x0 - 1.3}] [expr {$row_a - 1.175}] [expr {$last + 1.175}] $plates_top
    set vss_plate [list [expr {$x0 - 1.3}] [expr {$row_a - 1.175}] $plates_top]
    set sheet_left [expr {$cursor - 0.82}]
    set cursor [expr {$last + $apart}]
    foreach k $order {
        set count [lindex $columns $k]
        set rows [expr {$count == (1 << $k) ? [list $row_a] : [list $row_a $row_b]}]
        set first $cursor
        set last [expr {$first + ($count - 1) * $pitch}]
        foreach row $rows {
            for {set i 0} {$i < $count} {incr i} {
                draw::mim $unit $unit [expr {$first + $i * $pitch}] $row
            }
        }
        draw::rect m5 [expr {$first - 1.175}] [expr {$row_a - 1.175}] [expr {$last + 1.175}] [expr {[lindex $rows end] + 1.175}]

        # the switches share top_k under the middle of the plate, straight below
        set w [expr {$base * (1 << $k)}]
        set step [trim_array::contact_pitch $w]
        set top_x [draw::grid [expr {($first + $last) / 2}]]
        set dn_x [expr {$top_x - $step}]
        set dp_x [expr {$top_x + $step}]
        set switch_n [trim_array::device $w [expr {($dn_x + $top_x) / 2}] $row_y bottom 0]
        set switch_p [trim_array::device $w [expr {($top_x + $dp_x) / 2}] $row_y top 1]
        if {$w < 0.6} {
            foreach x [list $dn_x $top_x $dp_x] {
                trim_array::pad $x $row_y
            }
        }
        lappend ends [list [expr {$dn_x - 0.8}] [expr {$dp_x + 0.8}]]
        set trimb_x [expr {$dn_x - 0.5}]
        set trimd_x [expr {$dp_x + 0.5}]
        trim_array::riser [dict get $switch_n gx] [dict get $switch_n gy] $trimb_x [dict get $track trimb$k]
        trim_array::riser [dict get $switch_p gx] [dict get $switch_p gy] $trimd_x [dict get $track trimd$k]
        foreach x [list $dn_x $dp_x] net {dn dp} {
            draw::via 1 $x $row_y v
            draw::wire m2 0.2 $x $row_y $x [dict get $track $net]
            draw::via 2 $x [dict get $track $net] v
        }
        foreach net [list trimb$k trimd$k dn dp] x [list $trimb_x $trimd_x $dn_x $dp_x] {
            dict lappend used $net $x
        }
        trim_array::up $top_x $row_y
        draw::via 4 $top_x $row_y v
        set cursor [expr {$last + $apart}]
    }
    set blocks_end [expr {$cursor - $apart + $unit / 2}]

    # devices of neighbouring blocks must stay apart
    set sorted [lsort -real -index 0 $ends]
    for {set i 1} {$i < [llength $sorted]} {incr i} {
        if {[lindex $sorted $i 0] < [lindex $sorted [expr {$i - 1}] 1] + 0.2} {
            error "trim array: switches of two bits overlap near x = [format %.2f [lindex $sorted $i 0]]"
        }
    }

    # the precharge device of mid a little right of the last block, under its island
    lassign [dict get $size xrst] model rw
    set step [trim_array::contact_pitch $rw]
    set mid_x [trim_array::grid_above [expr {$blocks_end + 1.5}]]
    set reset [trim_array::device $rw [expr {$mid_x + $step / 2}] $row_y bottom 0]
    set sae_x [expr {$mid_x - 0.5}]
    trim_array::riser [dict get $reset gx] [dict get $reset gy] $sae_x [dict get $track sae]
    dict lappend used sae $sae_x
    set source_x [expr {$mid_x + $step}]
    draw::via 1 $source_x $row_y v
    draw::wire m2 0.2 $source_x $row_y $source_x $vdd
    draw::via 1 $source_x $vdd v
    set island_y [trim_array::grid_above $row_y]
    lassign [draw::topvia $mid_x $island_y] island_x island_y
    trim_array::up $mid_x $row_y
    draw::wire m4 0.2 $mid_x $row_y $mid_x $island_y
    draw::via 4 $mid_x $island_y v
    lappend lines [list m4 $mid_x $row_y $island_y mid]

    # mid's sheet over every unit and the island
    draw::rect m6 $sheet_left [expr {$row_a - 0.82}] [expr {$island_x + 0.82}] [expr {$row_b + 0.82}]
    set array_end [expr {$island_x + 0.82}]
    draw::overlaps $lines

    # tracks from their first use, the well and its tie rail
    set xend [expr {max($xend, $array_end + 0.5)}]
    dict for {net y} $track {
        set from [expr {min($xfrom, [tcl::mathfunc::min {*}[dict get $used $net]]) - 0.1}]
        draw::wire m3 0.2 $from $y $xend $y
    }
    draw::rect m1 $x0 [expr {$vdd - 0.2}] $xend [expr {$vdd + 0.2}]
    draw::rect nsd [expr {$x0 + 0.3}] [expr {$vdd - 0.15}] [expr {$xend - 0.3}] [expr {$vdd + 0.15}]
    for {set x [expr {$x0 + 0.6}]} {$x < $xend - 0.5} {set x [expr {$x + 0.6}]} {
        draw::rect nsc [expr {$x - 0.08}] [expr {$vdd - 0.08}] [expr {$x + 0.08}] [expr {$vdd + 0.08}]
    }
    draw::rect nwell $x0 [expr {$vdd - 0.2 - 0.31}] [expr {$xend + 0.3}] [expr {$row_y + $reach + 0.31}]
    set top [expr {[dict get $track sae] + 0.5}]
    return [dict create tracks $track box [list $x0 $y0 $xend $top] vdd $vdd lines $lines \
        vss_plate $vss_plate array_end $array_end xend $xend]
}

# The switch gate drivers: for each bit an inverter to trimb and a second one to trimd, the
# same for every bit; lower left at (x0, y0)
proc trim_array::draw_drivers {x0 y0} {
    variable size
    variable bits
    lassign [dict get $size xinv] pmodel pw pl - nmodel nw nl
    set columns {}
    set tracks {}
    for {set k 0} {$k < $bits} {incr k} {
        lappend columns [list [list xinvp$k $pmodel $pw $pl 0 trimb$k trim$k vdd] [list xinvn$k $nmodel $nw $nl 0 trimb$k trim$k vss]]
        lappend columns [list [list xdrvp$k $pmodel $pw $pl 0 trimd$k trimb$k vdd] [list xdrvn$k $nmodel $nw $nl 0 trimd$k trimb$k vss]]
        lappend tracks trim$k trimb$k trimd$k
    }
    return [draw::pair_block $x0 $y0 $columns $tracks]
}
