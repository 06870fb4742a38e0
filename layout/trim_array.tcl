# Trim array: unit switches in one row, and the switch gate drivers
#
# Bit k repeats one unit 2^k times. A unit is a switch to outp and a switch to outn in series,
# whose shared contact is the unit's top node, so that every unit carries the same drawn load
# and no wire. A bit's units alternate in mirror image along its diffusion, sharing their outp
# and outn contacts: outp A top B outn B top A outp. The A gates take a Metal1 bus above the row
# and the B gates one below it.

namespace eval trim_array {
    # device sizes of cells/trim_array.sp: model w l fingers
    variable size {
        xinv {sg13_lv_pmos 4 0.13 1 sg13_lv_nmos 2 0.13 1}
        xsw {sg13_lv_pmos 0.3 0.13 1}
    }
    variable bits 5
    variable pitch 0.51
}

# Switches, lower left at (x0, y0), tracks reaching xend at least. Returns the tracks {net y},
# the box, the tie rail, the Metal4 lines that others must keep clear of and an empty bar.
proc trim_array::draw {x0 y0 xend} {
    variable size
    variable bits
    variable pitch

    # complements and outn below the row, the drivers' outputs and outp above
    set y [expr {$y0 + 0.4}]
    for {set k [expr {$bits - 1}]} {$k >= 0} {incr k -1} {
        dict set track trimb$k $y
        set y [expr {$y + 0.5}]
    }
    # one empty track between the latch outputs and the switch gates, whose lines a weak bit
    # driver leaves soft enough for the outputs' swing to move
    set y [expr {$y + 0.5}]
    dict set track outn $y
    lassign [dict get $size xsw] model w l
    set lower [draw::mos_cell $model $w $l 1 bottom 0.3]
    set upper [draw::mos_cell $model $w $l 1 top 0.3]
    set low_bus [expr {$y + 0.6}]
    set row_y [expr {$low_bus - [dict get $lower gy] + ([dict get $lower y1] + [dict get $lower y2]) / 2}]
    set high_bus [expr {$row_y - ([dict get $upper y1] + [dict get $upper y2]) / 2 + [dict get $upper gy]}]
    set y [expr {$high_bus + 0.6}]
    dict set track outp $y
    set y [expr {$y + 0.5}]
    for {set k 0} {$k < $bits} {incr k} {
        set y [expr {$y + 0.5}]
        dict set track trimd$k $y
    }
    set vdd [expr {$y + 0.8}]

    # the row: devices at pitch, A devices with their gates above; each bit is a diffusion of
    # its own, since the kit's gate contact spans its device and would join two bits' gates
    set x [expr {$x0 + 1.2}]
    set risers {}
    set drains {}
    for {set k 0} {$k < $bits} {incr k} {
        set gates {A {} B {}}
        for {set i 0} {$i < (1 << $k)} {incr i} {
            set order [expr {$i % 2 ? {B A} : {A B}}]
            foreach side $order {
                set flip [expr {$side eq [lindex $order 1]}]
                set gate [expr {$side eq "A" ? "top" : "bottom"}]
                set gy [expr {$side eq "A" ? $high_bus : $low_bus}]
                set shape [draw::mos $model $w $l $x $gy gate $gate flip $flip reach 0.3]
                dict lappend gates $side [dict get $shape gx]
                dict set drains [draw::grid [dict get $shape d]] [expr {$side eq "A" ? "outp" : "outn"}]
                set x [expr {$x + $pitch}]
            }
            # the shared contact between the unit's two devices is its top node
            dict lappend risers $k [expr {$x - 1.5 * $pitch}]
        }

        # gate buses, each taken to its track from above a top node
        foreach side {A B} gy [list $high_bus $low_bus] net [list trimd$k trimb$k] {
            set rx [lindex [dict get $risers $k] [expr {$side eq "A" ? 0 : "end"}]]
            set xs [concat [dict get $gates $side] $rx]
            draw::wire m1 0.21 [tcl::mathfunc::min {*}$xs] $gy [tcl::mathfunc::max {*}$xs] $gy
            draw::via 1 $rx $gy h
            draw::wire m2 0.2 $rx $gy $rx [dict get $track $net]
            draw::via 2 $rx [dict get $track $net] v
        }
        set x [expr {$x + 2 * $pitch}]
    }

    # every contact gets a Metal1 pad of the layer's least area, which a 0.3 um device's own
    # contact does not reach
    set contacts [dict keys $drains]
    dict for {k xs} $risers {
        lappend contacts {*}$xs
    }
    foreach cx $contacts {
        draw::rect m1 [expr {$cx - 0.145}] [expr {$row_y - 0.16}] [expr {$cx + 0.145}] [expr {$row_y + 0.16}]
    }

    # outp and outn contacts to their tracks
    dict for {cx net} $drains {
        draw::via 1 $cx $row_y v
        draw::wire m2 0.2 $cx $row_y $cx [dict get $track $net]
        draw::via 2 $cx [dict get $track $net] v
    }
    set xend [expr {max($xend, $x)}]

    # tracks, the well and its tie rail
    dict for {net y} $track {
        draw::wire m3 0.2 [expr {$x0 + 0.3}] $y $xend $y
    }
    draw::rect m1 $x0 [expr {$vdd - 0.2}] $xend [expr {$vdd + 0.2}]
    draw::rect nsd [expr {$x0 + 0.3}] [expr {$vdd - 0.15}] [expr {$xend - 0.3}] [expr {$vdd + 0.15}]
    for {set x [expr {$x0 + 0.6}]} {$x < $xend - 0.5} {set x [expr {$x + 0.6}]} {
        draw::rect nsc [expr {$x - 0.08}] [expr {$vdd - 0.08}] [expr {$x + 0.08}] [expr {$vdd + 0.08}]
    }
    set bottom [expr {$row_y - ([dict get $upper y1] + [dict get $upper y2]) / 2 + [lindex [dict get $upper diffusion] 1]}]
    draw::rect nwell $x0 [expr {$bottom - 0.31}] [expr {$xend + 0.3}] [expr {$vdd + 0.2 + 0.31}]
    set top [expr {$vdd + 0.2 + 0.31}]
    return [dict create tracks $track box [list $x0 $y0 $xend $top] vdd $vdd lines {} bar {} xend $xend]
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
        set p $pw
        set q $nw
        lappend columns [list [list xinvp$k $pmodel $p $pl 0 trimb$k trim$k vdd] [list xinvn$k $nmodel $q $nl 0 trimb$k trim$k vss]]
        lappend columns [list [list xdrvp$k $pmodel $p $pl 0 trimd$k trimb$k vdd] [list xdrvn$k $nmodel $q $nl 0 trimd$k trimb$k vss]]
        lappend tracks trim$k trimb$k trimd$k
    }
    return [draw::pair_block $x0 $y0 $columns $tracks]
}
