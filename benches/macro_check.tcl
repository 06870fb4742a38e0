#!/usr/bin/env tclsh
# Macro bench figures from its waveforms

set here [file dirname [file normalize [info script]]]
source [file join $here lib waves.tcl]

namespace eval macro {
    # Must match benches/cosim/macro_sequence.sv and the clock source of benches/macro.sp
    variable first_edge 5e-9
    variable period 10e-9
    variable reset_cycles 3
    variable first_access 36
    variable early_word 3
    variable strobe 4e-9
}

proc macro::edge_time {index} {
    variable first_edge
    variable period
    return [expr {$first_edge + $period * $index}]
}

proc macro::checkerboard {word} {
    return [expr {$word % 2 ? 0x55 : 0xaa}]
}

# Judged reads: {edge index, word, expected byte}. The read of word 1 at first_access + 16 only
# sets dout before the first judged read and is not counted.
proc macro::reads {} {
    variable first_access
    set found [list]
    for {set word 0} {$word < 16} {incr word} {
        lappend found [list [expr {$first_access + 17 + 2 * $word}] $word [macro::checkerboard $word]]
    }
    for {set index 0} {$index < 16} {incr index} {
        set word [expr {$index ^ 1}]
        lappend found [list [expr {$first_access + 49 + $index}] $word [expr {~[macro::checkerboard $word] & 0xff}]]
    }
    return $found
}

proc macro::level {columns name t} {
    waves::at [waves::column $columns time] [waves::column $columns $name] $t
}

proc macro::figures {columns} {
    variable first_access
    variable reset_cycles
    variable early_word
    variable strobe
    variable period
    set times [waves::column $columns time]
    # the supply ramps up from 0 V at the start, so its level is taken at the end
    set supply [lindex [waves::column $columns v(vdd)] end]
    set half [expr {$supply / 2.0}]

    # read-back at the access time limit
    set good 0
    foreach read [macro::reads] {
        lassign $read edge word expected
        set t [expr {[macro::edge_time $edge] + $strobe}]
        for {set bit 0} {$bit < 8} {incr bit} {
            set level [macro::level $columns v(dout$bit) $t]
            set want [expr {($expected >> $bit) & 1}]
            if {($level > $half) == $want} {
                incr good
            }
        }
    }

    # calibration over before the first access edge
    set ready [waves::column $columns v(ready)]
    set before_access [expr {[macro::edge_time $first_access] - 1e-9}]
    set done [expr {[macro::level $columns v(ready) $before_access] > $half ? 1 : 0}]

    # The edge that raised ready must have sampled a write, or the case was never tried
    set start [macro::edge_time $reset_cycles]
    set figures [list good_bits $good cal_done $done]
    if {$done} {
        set risen [waves::crossing $times $ready $half rise $start $before_access]
        set edge [expr {int(floor(($risen - [macro::edge_time 0]) / $period))}]
        set sampled [macro::edge_time $edge]
        foreach name {v(ce) v(we)} {
            if {[macro::level $columns $name $sampled] < $half} {
                error "the edge that raised ready sampled no write ($name low at $sampled s)"
            }
        }
        lappend figures ready_edge_wl_v [waves::maximum $times [waves::column $columns v(xcore.wl$early_word)] $start $before_access]
    }

    # smallest bitline split when sae rises, over every read and column
    set sae [waves::column $columns v(xcore.sae)]
    set split 1e9
    foreach read [macro::reads] {
        set start [macro::edge_time [lindex $read 0]]
        set t [waves::crossing $times $sae $half rise $start [expr {$start + $period}]]
        for {set column 0} {$column < 8} {incr column} {
            set bl [macro::level $columns v(xcore.bl$column) $t]
            set blb [macro::level $columns v(xcore.blb$column) $t]
            set split [expr {min($split, abs($bl - $blb))}]
        }
    }
    lappend figures split_mv [expr {$split * 1e3}]
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "SIGNOFF_DIR is not set: run this through signoff"
        exit 1
    }
    set columns [waves::read [file join $::env(SIGNOFF_DIR) macro_waves.txt]]
    foreach {name value} [macro::figures $columns] {
        puts "$name = $value"
    }
}
