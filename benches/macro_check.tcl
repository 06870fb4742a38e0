#!/usr/bin/env tclsh
# Reads the macro bench's waveforms: read-back, calibration done, bitline split at sae.

set here [file dirname [file normalize [info script]]]
source [file join $here lib waves.tcl]

namespace eval macro {
    # Must match benches/cosim/macro_sequence.sv and the clock source of benches/macro.sp
    variable first_edge 5e-9
    variable period 10e-9
    variable first_access 36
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

# Reads of the check: {edge index, word, expected byte}
proc macro::reads {} {
    variable first_access
    set found [list]
    for {set word 0} {$word < 16} {incr word} {
        lappend found [list [expr {$first_access + 16 + 2 * $word}] $word [macro::checkerboard $word]]
    }
    for {set word 0} {$word < 16} {incr word} {
        lappend found [list [expr {$first_access + 48 + $word}] $word [expr {~[macro::checkerboard $word] & 0xff}]]
    }
    return $found
}

proc macro::figures {columns} {
    variable first_access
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
            set level [waves::at $times [waves::column $columns v(dout$bit)] $t]
            set want [expr {($expected >> $bit) & 1}]
            if {($level > $half) == $want} {
                incr good
            }
        }
    }

    # calibration over before the first access edge
    set ready [waves::at $times [waves::column $columns v(ready)] [expr {[macro::edge_time $first_access] - 1e-9}]]
    set done [expr {$ready > $half ? 1 : 0}]

    # smallest bitline split when sae rises, over every read and column
    set sae [waves::column $columns v(xcore.sae)]
    set split 1e9
    foreach read [macro::reads] {
        set start [macro::edge_time [lindex $read 0]]
        set t [waves::crossing $times $sae $half rise $start [expr {$start + $period}]]
        for {set column 0} {$column < 8} {incr column} {
            set bl [waves::at $times [waves::column $columns v(xcore.bl$column)] $t]
            set blb [waves::at $times [waves::column $columns v(xcore.blb$column)] $t]
            set split [expr {min($split, abs($bl - $blb))}]
        }
    }
    return [list good_bits $good cal_done $done split_mv [expr {$split * 1e3}]]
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
