package require tcltest 2.5
namespace import -force ::tcltest::*
source [file join $::project benches macro_check.tcl]

# An ideal macro: each read drives dout 2 ns after its edge, sae crosses half supply 1.5 ns after every read edge
# and the bitlines split by the given amount, with column 3 split by split3
proc ideal_waves {args} {
    array set option {flip {} ready_edge 34 split 0.2 split3 0.2 invert 0 ramp 0}
    array set option $args
    set times [list]
    for {set t 0.0} {$t < 1126e-9} {set t [expr {$t + 0.25e-9}]} {
        lappend times $t
    }
    set expected [dict create]
    foreach read [macro::reads] {
        lassign $read edge word byte
        dict set expected $edge $byte
    }
    set columns [dict create time $times]
    foreach name {v(vdd) v(ready) v(xcore.sae)} {
        dict set columns $name [list]
    }
    for {set bit 0} {$bit < 8} {incr bit} {
        foreach name [list v(dout$bit) v(xcore.bl$bit) v(xcore.blb$bit)] {
            dict set columns $name [list]
        }
    }
    set byte 0
    foreach t $times {
        set edge [expr {int(floor(($t - 5e-9) / 10e-9))}]
        set phase [expr {$t - 5e-9 - 10e-9 * $edge}]
        if {$phase >= 2e-9 && [dict exists $expected $edge]} {
            set byte [dict get $expected $edge]
            if {[lsearch -exact $option(flip) $edge] >= 0} {
                set byte [expr {$byte ^ 0x10}]
            }
            if {$option(invert)} {
                set byte [expr {~$byte & 0xff}]
            }
        }
        dict lappend columns v(vdd) [expr {$option(ramp) ? 1.2 * min(1.0, $t / 3e-9) : 1.2}]
        dict lappend columns v(ready) [expr {$edge >= $option(ready_edge) ? 1.2 : 0.0}]
        set reading [expr {[dict exists $expected $edge] && $phase >= 0.5e-9 && $phase < 5e-9}]
        set ramp [expr {min(1.0, max(0.0, ($phase - 1.25e-9) / 0.5e-9))}]
        dict lappend columns v(xcore.sae) [expr {[dict exists $expected $edge] && $phase < 5e-9 ? 1.2 * $ramp : 0.0}]
        for {set bit 0} {$bit < 8} {incr bit} {
            dict lappend columns v(dout$bit) [expr {($byte >> $bit) & 1 ? 1.2 : 0.0}]
            set drop [expr {$bit == 3 ? $option(split3) : $option(split)}]
            dict lappend columns v(xcore.bl$bit) 1.2
            dict lappend columns v(xcore.blb$bit) [expr {$reading ? 1.2 - $drop * ($phase - 0.5e-9) / 1e-9 : 1.2}]
        }
    }
    return $columns
}

test macro-all-good "an ideal macro reads back 256 good bits" -body {
    dict get [macro::figures [ideal_waves]] good_bits
} -result 256

test macro-ramp "a supply that ramps up from 0 V at the start still gives 256 good bits" -body {
    dict get [macro::figures [ideal_waves ramp 1]] good_bits
} -result 256

test macro-ramp-split "a supply that ramps up from 0 V at the start still gives the split at sae" -body {
    format %.1f [dict get [macro::figures [ideal_waves ramp 1 split 0.2]] split_mv]
} -result 200.0

test macro-one-bad "one wrong bit in one read loses one bit" -body {
    dict get [macro::figures [ideal_waves flip 60]] good_bits
} -result 255

test macro-inverted "data read inverted gives no good bit" -body {
    dict get [macro::figures [ideal_waves invert 1]] good_bits
} -result 0

test macro-ready-late "ready after the first access edge is no calibration" -body {
    dict get [macro::figures [ideal_waves ready_edge 37]] cal_done
} -result 0

test macro-ready "ready before the first access edge counts" -body {
    dict get [macro::figures [ideal_waves]] cal_done
} -result 1

test macro-split "the split at sae is the drop over 1 ns of discharge" -body {
    format %.1f [dict get [macro::figures [ideal_waves split 0.2]] split_mv]
} -result 200.0

test macro-split-worst-a "the smallest column split is taken (small one in column 3)" -body {
    format %.1f [dict get [macro::figures [ideal_waves split 0.2 split3 0.08]] split_mv]
} -result 80.0

test macro-split-worst-b "the smallest column split is taken (large one in column 3)" -body {
    format %.1f [dict get [macro::figures [ideal_waves split 0.08 split3 0.2]] split_mv]
} -result 80.0

cleanupTests
