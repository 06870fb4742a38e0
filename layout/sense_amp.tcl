# StrongARM sense amplifier: its transistors and the SR output latch
#
# The tail, the input pair and the two latch pairs stand in four rows of units, dummy A B B A
# dummy, so that each pair shares one centroid. A unit's drains rise on Metal2 to the channel
# above its row and its sources fall to the channel below, where each net has its Metal3
# track. The latch's NMOS and PMOS units of a column share drain and gate, so they line up
# and their drain lines run straight through.

namespace eval sense_amp {
    # device sizes of cells/sense_amp.sp: model w l fingers
    variable size {
        xtail {sg13_lv_nmos 5 0.13 4}
        xinn {sg13_lv_nmos 40 0.13 16}
        xinp {sg13_lv_nmos 40 0.13 16}
        xlnn {sg13_lv_nmos 16 0.13 4}
        xlnp {sg13_lv_nmos 16 0.13 4}
        xlpn {sg13_lv_pmos 4 0.13 2}
        xlpp {sg13_lv_pmos 4 0.13 2}
        xpreon {sg13_lv_pmos 1 0.13 1}
        xpreop {sg13_lv_pmos 1 0.13 1}
        xeqo {sg13_lv_pmos 1 0.13 1}
        xpredn {sg13_lv_pmos 1 0.13 1}
        xpredp {sg13_lv_pmos 1 0.13 1}
        xeqd {sg13_lv_pmos 1 0.13 1}
        xbon1 {sg13_lv_pmos 2 0.13 1}
        xbon2 {sg13_lv_nmos 0.3 0.13 1}
        xbop1 {sg13_lv_pmos 2 0.13 1}
        xbop2 {sg13_lv_nmos 0.3 0.13 1}
        xbon3 {sg13_lv_pmos 0.5 0.13 1}
        xbon4 {sg13_lv_nmos 1.5 0.13 1}
        xbop3 {sg13_lv_pmos 0.5 0.13 1}
        xbop4 {sg13_lv_nmos 1.5 0.13 1}
        xsp1 {sg13_lv_pmos 2.5 0.13 1}
        xsp2 {sg13_lv_pmos 0.4 0.13 1}
        xsn1 {sg13_lv_nmos 1.2 0.13 1}
        xsn2 {sg13_lv_nmos 1.2 0.13 1}
        xrp1 {sg13_lv_pmos 2.5 0.13 1}
        xrp2 {sg13_lv_pmos 0.4 0.13 1}
        xrn1 {sg13_lv_nmos 1.2 0.13 1}
        xrn2 {sg13_lv_nmos 1.2 0.13 1}
    }

    # rows from the bottom: the A and B devices (the tail is one device in four units), drain
    # gate source of each, where the gate contacts face, and the tracks of the channel above
    variable rows {
        tail {xtail xtail {tail sae vss} {tail sae vss} bottom {blb tail bl}}
        input {xinn xinp {dn bl tail} {dp blb tail} bottom {dp dn}}
        latch_n {xlnn xlnp {outn outp dn} {outp outn dp} top {outn outp}}
        latch_p {xlpn xlpp {outn outp vdd} {outp outn vdd} bottom {}}
    }
    # fingers of a dummy unit at each end of a row
    variable dummy 2

    # precharge and equalize devices beside the PMOS latch, gates on sae: drain and source
    variable precharge {
        xpreon {outn vdd} xpreop {outp vdd} xeqo {outn outp}
        xpredn {dn vdd} xpredp {dp vdd} xeqd {dn dp}
    }

    # output buffers and SR latch, PMOS over NMOS: name flip drain gate source
    variable logic {
        {{xbon1 0 outnb outn vdd} {xbon2 0 outnb outn vss}}
        {{xbon3 0 setn outnb vdd} {xbon4 0 setn outnb vss}}
        {{xsp1 0 sa_out setn vdd} {xsn1 0 sa_out setn sn}}
        {{xsp2 1 sa_out hold vdd} {xsn2 0 sn hold vss}}
        {{xrp2 0 hold sa_out vdd} {xrn2 0 rn sa_out vss}}
        {{xrp1 1 hold resetn vdd} {xrn1 0 hold resetn rn}}
        {{xbop3 0 resetn outpb vdd} {xbop4 0 resetn outpb vss}}
        {{xbop1 0 outpb outp vdd} {xbop2 0 outpb outp vss}}
    }
    variable logic_tracks {outn outnb setn sn rn hold sa_out resetn outpb outp}
}

# Metal2 line from a tall contact towards y, with a via every 0.5 um along the contact
proc sense_amp::strip {x y1 y2 y} {
    for {set v [expr {$y1 + 0.15}]} {$v <= $y2 - 0.14} {set v [expr {$v + 0.5}]} {
        draw::via 1 $x $v h
    }
    draw::wire m2 0.2 $x [expr {min($y1 + 0.15, $y)}] $x [expr {max($y2 - 0.15, $y)}]
}

# Gate contacts to a Metal3 track: Metal1 out to the gap left of the unit, then down or up
proc sense_amp::riser {x gy ty} {
    set x [draw::grid $x]
    draw::via 1 $x $gy h
    draw::wire m2 0.2 $x $gy $x $ty
    draw::via 2 $x $ty v
    draw::rect m2 [expr {$x - 0.1}] [expr {$ty - 0.4}] [expr {$x + 0.1}] [expr {$ty + 0.4}]
}

# First contact of each of the six units of a row centred on xc: widths in fingers
proc sense_amp::columns {xc fingers} {
    set gap 0.98
    set width [expr {-$gap}]
    foreach nf $fingers {
        set width [expr {$width + $nf * 0.51 + $gap}]
    }
    set x [expr {$xc - $width / 2}]
    set firsts {}
    foreach nf $fingers {
        lappend firsts $x
        set x [expr {$x + $nf * 0.51 + $gap}]
    }
    return $firsts
}

# The amplifier's rows and its precharge devices, centred on xc above y0. Returns the tracks
# {net y}, the right end of the tracks, the rails, the box and the Metal4 lines it holds.
proc sense_amp::draw_core {xc y0} {
    variable rows
    variable precharge
    variable size
    variable dummy

    set rail 0.4
    set vss [expr {$y0 + $rail / 2}]
    set track [dict create sae [expr {$y0 + 0.9}]]
    set lines {}

    # unit fingers and places of every row; the PMOS latch takes the NMOS latch's places
    foreach {row spec} $rows {
        lassign $spec a
        lassign [dict get $size $a] model w l ng
        set units [expr {$row eq "tail" ? 4 : 2}]
        set nf [expr {$ng / $units}]
        dict set finger $row $nf
        dict set finger_w $row [expr {double($w) / $ng}]
        set fingers [list $dummy $nf $nf $nf $nf $dummy]
        if {$row eq "latch_p"} {
            dict set first $row [dict get $first latch_n]
        } else {
            dict set first $row [sense_amp::columns $xc $fingers]
        }
        dict set fingers_of $row $fingers
    }

    # rows, each with its channel above
    set level [expr {$y0 + 1.4}]
    set left 1e9
    set right -1e9
    foreach {row spec} $rows {
        lassign $spec a b anets bnets side nets
        lassign [dict get $size $a] model
        set fw [dict get $finger_w $row]
        if {$side eq "top"} {
            set gy [draw::gate_for $model [expr {$fw * 2}] 0.13 2 top $level]
        } else {
            set gy $level
        }
        set placed {}
        foreach x [dict get $first $row] nf [dict get $fingers_of $row] {
            lappend placed [draw::mos $model [expr {$fw * $nf}] 0.13 [expr {$x + $nf * 0.255}] $gy nf $nf gate $side]
            set left [expr {min($left, $x)}]
            set right [expr {max($right, $x + $nf * 0.51)}]
        }
        dict set unit $row $placed
        dict set gate $row $gy
        set ext {}
        foreach shape $placed {
            lassign [dict get $shape diffusion] - dy1 - dy2
            lappend ext $dy1 $dy2
        }
        dict set extent $row [list [tcl::mathfunc::min {*}$ext] [tcl::mathfunc::max {*}$ext]]
        set edge [expr {$side eq "top" ? $gy + 0.1 : [tcl::mathfunc::max {*}$ext]}]
        set ty [expr {$edge + 0.5}]
        foreach net $nets {
            dict set track $net $ty
            set ty [expr {$ty + 0.5}]
        }
        set level $ty
    }
    lassign [dict get $extent latch_p] pbottom ptop
    set vdd [expr {$ptop + 0.45 + $rail / 2}]
    set xend [expr {$right + 1.2}]

    # unit terminals
    foreach {row spec} $rows {
        lassign $spec a b anets bnets side
        set gy [dict get $gate $row]
        foreach k {1 2 3 4} {
            set shape [lindex [dict get $unit $row] $k]
            lassign [expr {$k == 1 || $k == 4 ? $anets : $bnets}] drain gatenet source
            set y1 [dict get $shape y1]
            set y2 [dict get $shape y2]
            set rx [expr {[lindex [dict get $shape d] 0] - 0.49}]
            switch -- $row {
                tail - input {
                    foreach x [dict get $shape d] {
                        sense_amp::strip $x $y1 $y2 [dict get $track $drain]
                        draw::via 2 $x [dict get $track $drain] v
                    }
                    foreach x [dict get $shape s] {
                        set down [expr {$source eq "vss" ? $vss : [dict get $track $source]}]
                        sense_amp::strip $x $y1 $y2 $down
                        draw::via [expr {$source eq "vss" ? 1 : 2}] $x $down [expr {$source eq "vss" ? "h" : "v"}]
                    }
                    draw::wire m1 0.2 [dict get $shape gx1] $gy $rx $gy
                    sense_amp::riser $rx $gy [dict get $track $gatenet]
                }
                latch_n {
                    set upper [lindex [dict get $unit latch_p] $k]
                    foreach x [dict get $shape d] {
                        set ty [dict get $track $drain]
                        if {[llength [lmap other [dict get $upper d] {expr {abs($other - $x) < 0.01 ? 1 : [continue]}}]]} {
                            sense_amp::strip $x $y1 $y2 [dict get $upper y2]
                            sense_amp::strip $x [dict get $upper y1] [dict get $upper y2] [dict get $upper y1]
                        } else {
                            sense_amp::strip $x $y1 $y2 $ty
                        }
                        draw::via 2 $x $ty v
                    }
                    foreach x [dict get $shape s] {
                        sense_amp::strip $x $y1 $y2 [dict get $track $source]
                        draw::via 2 $x [dict get $track $source] v
                    }
                    set py [dict get $gate latch_p]
                    draw::wire m1 0.2 [dict get $shape gx1] $gy $rx $gy
                    draw::wire m1 0.2 [dict get $upper gx1] $py $rx $py
                    draw::wire m1 0.16 $rx $gy $rx $py
                    set ty [dict get $track $gatenet]
                    draw::stack 1 3 $rx $ty
                    draw::rect m2 [expr {$rx - 0.1}] [expr {$ty - 0.4}] [expr {$rx + 0.1}] [expr {$ty + 0.4}]
                }
                latch_p {
                    foreach x [dict get $shape s] {
                        sense_amp::strip $x $y1 $y2 $vdd
                        draw::via 1 $x $vdd h
                    }
                }
            }
        }

        # dummies shorted by a Metal1 plate, taken to their rail on Metal4
        foreach k {0 5} {
            set shape [lindex [dict get $unit $row] $k]
            set contacts [concat [dict get $shape d] [dict get $shape s]]
            set c0 [tcl::mathfunc::min {*}$contacts]
            set c1 [tcl::mathfunc::max {*}$contacts]
            set low [expr {min([dict get $shape y1], $gy) - 0.1}]
            set high [expr {max([dict get $shape y2], $gy) + 0.1}]
            draw::rect m1 [expr {$c0 - 0.13}] $low [expr {$c1 + 0.13}] $high
            set x [draw::grid [expr {($c0 + $c1) / 2}]]
            set y [draw::grid [expr {($low + $high) / 2}]]
            set rail_y [expr {$row eq "latch_p" ? $vdd : $vss}]
            draw::stack 1 4 $x $y
            foreach layer {m2 m3} {
                draw::rect $layer [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
            }
            draw::wire m4 0.2 $x $y $x $rail_y
            draw::stack 1 4 $x $rail_y
            foreach layer {m2 m3} {
                draw::rect $layer [expr {$x - 0.4}] [expr {$rail_y - 0.1}] [expr {$x + 0.4}] [expr {$rail_y + 0.1}]
            }
            lappend lines [list m4 $x [expr {min($y, $rail_y)}] [expr {max($y, $rail_y)}] [expr {$row eq "latch_p" ? "vdd" : "vss"}]]
        }
    }

    # precharge and equalize devices beside the PMOS latch, those of the outputs on its left
    # and those of the integrating nodes on its right, each group's gates joined beneath it
    # and taken down to sae
    set py [dict get $gate latch_p]
    set latch [dict get $first latch_n]
    set inner_left [expr {[lindex $latch 0] - 1.6}]
    set inner_right [expr {[lindex $latch end] + $dummy * 0.51 + 1.6}]
    set names [dict keys $precharge]
    set half [expr {[llength $names] / 2}]

    # The right group's lines fall into the channel over the input pair's A unit. Each line
    # to dp, the lower track, stands where the unit has a source line, which stays below the
    # unit; a line to dn may meet the unit's own dn drain lines.
    set sources [dict get [lindex [dict get $unit input] 4] s]
    set aligned {}
    for {set i 0} {$i < 2 * $half} {incr i 2} {
        lappend aligned [expr {[lindex $sources 0] + $i * 1.02}]
    }
    foreach group [list [lrange $names 0 [expr {$half - 1}]] [lrange $names $half end]] \
        start [list $inner_left [expr {[lindex $aligned 0] + 0.255}]] step {-1.8 0} side {left right} {
        set px $start
        set ends {}
        foreach name $group index [lsearch -all $group *] {
            lassign [dict get $size $name] model w l
            set nets [dict get $precharge $name]
            set flip [expr {[lindex $nets 1] eq "dp"}]
            if {$side eq "right"} {
                set px [expr {[lindex $aligned $index] + 0.255}]
            }
            set shape [draw::mos $model $w $l $px $py gate bottom flip $flip]
            foreach net $nets x [list [dict get $shape d] [dict get $shape s]] {
                if {$net eq "vdd"} {
                    draw::wire m1 0.16 $x [dict get $shape y] $x $vdd
                } else {
                    sense_amp::strip $x [dict get $shape y1] [dict get $shape y2] [dict get $track $net]
                    draw::via 2 $x [dict get $track $net] v
                }
            }
            set pbottom [expr {min($pbottom, [lindex [dict get $shape diffusion] 1])}]
            lappend ends $px
            set px [expr {$px + $step}]
        }
        if {$side eq "left"} {
            set sx [draw::grid [expr {$start + 0.8}]]
        } else {
            set sx [draw::grid [expr {([lindex $ends 0] + [lindex $ends 1]) / 2}]]
        }
        draw::wire m1 0.2 [expr {min($sx, [lindex $ends 0], [lindex $ends end])}] $py [expr {max($sx, [lindex $ends 0], [lindex $ends end])}] $py
        draw::stack 1 4 $sx $py
        draw::rect m2 [expr {$sx - 0.1}] [expr {$py - 0.4}] [expr {$sx + 0.1}] [expr {$py + 0.4}]
        draw::rect m3 [expr {$sx - 0.4}] [expr {$py - 0.1}] [expr {$sx + 0.4}] [expr {$py + 0.1}]
        draw::wire m4 0.2 $sx $py $sx [dict get $track sae]
        draw::via 3 $sx [dict get $track sae] h
        lappend lines [list m4 $sx [dict get $track sae] $py sae]
    }
    draw::overlaps $lines

    # tracks, rails, taps and well
    set x0 [expr {$left - 1.2}]
    dict for {net y} $track {
        draw::wire m3 0.2 [expr {$x0 + 0.1}] $y $xend $y
    }
    draw::rails $x0 [expr {$xend + 0.4}] $vss $vdd $rail
    draw::rect nwell $x0 [expr {$pbottom - 0.31}] [expr {$xend + 0.4}] [expr {$vdd + $rail / 2 + 0.31}]
    return [dict create tracks $track xend $xend vss $vss vdd $vdd lines $lines \
        box [list $x0 $y0 [expr {$xend + 0.4}] [expr {$vdd + $rail / 2}]]]
}

# Output buffers and SR latch
proc sense_amp::draw_logic {x0 y0} {
    variable size
    variable logic
    variable logic_tracks
    set spec {}
    foreach column $logic {
        set pair {}
        foreach device $column {
            lassign $device name flip drain gate source
            lassign [dict get $size $name] model w l
            lappend pair [list $name $model $w $l $flip $drain $gate $source]
        }
        lappend spec $pair
    }
    return [draw::pair_block $x0 $y0 $spec $logic_tracks]
}
