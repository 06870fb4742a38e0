package require tcltest 2.5
namespace import -force ::tcltest::*
source [file join $::project benches macro_check.tcl]

# Judged reads of benches/cosim/macro_sequence.sv, typed in from the sequence: edge and byte.
# Edges 53 to 83 read words 0 to 15 (checkerboard), edges 85 to 100 read the inverse of words
# 1 0 3 2 ... 15 14.
set typed_reads {
    53 0xaa 55 0x55 57 0xaa 59 0x55 61 0xaa 63 0x55 65 0xaa 67 0x55
    69 0xaa 71 0x55 73 0xaa 75 0x55 77 0xaa 79 0x55 81 0xaa 83 0x55
    85 0xaa 86 0x55 87 0xaa 88 0x55 89 0xaa 90 0x55 91 0xaa 92 0x55
    93 0xaa 94 0x55 95 0xaa 96 0x55 97 0xaa 98 0x55 99 0xaa 100 0x55
}
# the read of word 1 that sets dout before the first judged read
set setup_read {52 0x55}

# An ideal macro. Every read, judged or not, moves dout to its byte 'delay' after its edge and dout
# holds it until the next read, as the SR latches do. sae crosses half supply 1.5 ns after each read
# edge, with the bitlines split by the given amount (column 3 by split3). Options: flip (edges whose
# bit 4 is read wrong), missing (edges with no read), swap (checkerboard bytes swapped), ready_edge
# (the edge after which ready rises), early_ce (ce during the writes before ready), early_wl (level
# of wordline 3 during them).
proc ideal_waves {args} {
    array set option {flip {} missing {} swap 0 delay 2e-9 ready_edge 35 early_ce 1 early_wl 0.0
        split 0.2 split3 0.2 ramp 0}
    array set option $args
    set bytes [dict create {*}$::setup_read {*}$::typed_reads]
    if {$option(swap)} {
        dict for {edge byte} $bytes {
            dict set bytes $edge [expr {$byte ^ 0xff}]
        }
    }
    set columns [dict create time {}]
    foreach name {v(vdd) v(ready) v(ce) v(we) v(xcore.sae) v(xcore.wl3)} {
        dict set columns $name {}
    }
    for {set bit 0} {$bit < 8} {incr bit} {
        foreach name [list v(dout$bit) v(xcore.bl$bit) v(xcore.blb$bit)] {
            dict set columns $name {}
        }
    }
    set byte 0x0f
    for {set t 0.0} {$t < 1011e-9} {set t [expr {$t + 0.25e-9}]} {
        set edge [expr {int(floor(($t - 5e-9) / 10e-9))}]
        set phase [expr {$t - 5e-9 - 10e-9 * $edge}]
        set read [expr {[dict exists $bytes $edge] && [lsearch -exact $option(missing) $edge] < 0}]
        if {$read && $phase >= $option(delay)} {
            set byte [dict get $bytes $edge]
            if {[lsearch -exact $option(flip) $edge] >= 0} {
                set byte [expr {$byte ^ 0x10}]
            }
        }
        set supply [expr {$option(ramp) ? 1.2 * min(1.0, $t / 3e-9) : 1.2}]
        set early [expr {$edge < 36 && ($edge < $option(ready_edge) || ($edge == $option(ready_edge) && $phase < 0.3e-9))}]
        dict lappend columns time $t
        dict lappend columns v(vdd) $supply
        dict lappend columns v(ready) [expr {$early ? 0.0 : 1.2}]
        dict lappend columns v(ce) [expr {$edge >= 2 && $early && $option(early_ce) ? 1.2 : 0.0}]
        dict lappend columns v(we) [expr {$edge >= 2 && $early ? 1.2 : 0.0}]
        dict lappend columns v(xcore.wl3) [expr {$edge >= 3 && $edge < 36 && $phase < 5e-9 ? $option(early_wl) : 0.0}]
        set reading [expr {[dict exists $bytes $edge] && $phase >= 0.5e-9 && $phase < 5e-9}]
        set rise [expr {min(1.0, max(0.0, ($phase - 1.25e-9) / 0.5e-9))}]
        dict lappend columns v(xcore.sae) [expr {$reading ? 1.2 * $rise : 0.0}]
        for {set bit 0} {$bit < 8} {incr bit} {
            dict lappend columns v(dout$bit) [expr {($byte >> $bit) & 1 ? 1.2 : 0.0}]
            set drop [expr {$bit == 3 ? $option(split3) : $option(split)}]
            dict lappend columns v(xcore.bl$bit) 1.2
            dict lappend columns v(xcore.blb$bit) [expr {$reading ? 1.2 - $drop * ($phase - 0.5e-9) / 1e-9 : 1.2}]
        }
    }
    return $columns
}

test macro-reads-typed "the judged reads are the ones typed in from the sequence" -body {
    set found {}
    foreach read [macro::reads] {
        lassign $read edge word byte
        lappend found $edge [format 0x%02x $byte]
    }
    expr {$found eq [join $::typed_reads]}
} -result 1

test macro-reads-change "every judged read returns the complement of the read before it" -body {
    set previous [lindex $::setup_read 1]
    set same 0
    foreach {edge byte} $::typed_reads {
        if {$byte == $previous} {
            incr same
        }
        set previous $byte
    }
    set same
} -result 0

test macro-all-good "an ideal macro reads back 256 good bits" -body {
    dict get [macro::figures [ideal_waves]] good_bits
} -result 256

test macro-ramp "a supply that ramps up from 0 V at the start still gives 256 good bits" -body {
    dict get [macro::figures [ideal_waves ramp 1]] good_bits
} -result 256

test macro-one-bad "one wrong bit in one read loses one bit" -body {
    dict get [macro::figures [ideal_waves flip 61]] good_bits
} -result 255

test macro-missing-read "a read that never happens loses its eight bits" -body {
    dict get [macro::figures [ideal_waves missing 85]] good_bits
} -result 248

test macro-late "data that arrives 8 ns after the edge is never read in time" -body {
    dict get [macro::figures [ideal_waves delay 8e-9]] good_bits
} -result 0

test macro-swapped "checkerboard bytes swapped give no good bit" -body {
    dict get [macro::figures [ideal_waves swap 1]] good_bits
} -result 0

test macro-ready-late "ready after the first access edge is no calibration" -body {
    dict get [macro::figures [ideal_waves ready_edge 36]] cal_done
} -result 0

test macro-ready-late-no-wordline "with no calibration there is no ready-edge figure" -body {
    dict exists [macro::figures [ideal_waves ready_edge 36]] ready_edge_wl_v
} -result 0

test macro-ready "ready before the first access edge counts" -body {
    dict get [macro::figures [ideal_waves]] cal_done
} -result 1

test macro-ready-edge-quiet "wordline 3 quiet through the early writes" -body {
    dict get [macro::figures [ideal_waves]] ready_edge_wl_v
} -result 0.0

test macro-ready-edge-pulse "a wordline pulse during the early writes is its height" -body {
    dict get [macro::figures [ideal_waves early_wl 1.1]] ready_edge_wl_v
} -result 1.1

test macro-ready-edge-untried "no write sampled on the edge that raised ready is an error" -body {
    macro::figures [ideal_waves early_ce 0]
} -returnCodes error -match glob -result "*sampled no write*"

test macro-split "the split at sae is the drop over 1 ns of discharge" -body {
    format %.1f [dict get [macro::figures [ideal_waves split 0.2]] split_mv]
} -result 200.0

test macro-ramp-split "a supply that ramps up from 0 V at the start still gives the split at sae" -body {
    format %.1f [dict get [macro::figures [ideal_waves ramp 1 split 0.2]] split_mv]
} -result 200.0

test macro-split-worst-a "the smallest column split is taken (small one in column 3)" -body {
    format %.1f [dict get [macro::figures [ideal_waves split 0.2 split3 0.08]] split_mv]
} -result 80.0

test macro-split-worst-b "the smallest column split is taken (large one in column 3)" -body {
    format %.1f [dict get [macro::figures [ideal_waves split 0.08 split3 0.2]] split_mv]
} -result 80.0

test macro-missing-vector "waveforms without wordline 3 are an error" -body {
    macro::figures [dict remove [ideal_waves] v(xcore.wl3)]
} -returnCodes error -match glob -result "no vector*"

# What the stimulus samples on each edge, run in Icarus: a dict of edge to {rst_n ce we addr din ready}
proc sequence_edges {} {
    set build [file join $::project build tests]
    file mkdir $build
    set image [file join $build macro_sequence_tb.vvp]
    exec iverilog -g2012 -o $image [file join $::project benches cosim macro_sequence.sv] \
        [file join $::project tests cases macro_sequence_tb.sv]
    set edges [dict create]
    foreach line [split [exec vvp -n $image] \n] {
        if {[regexp {^edge (\d+) rst_n (\d) ce (\d) we (\d) addr (\d+) din (\d+) ready (\d)$} $line -> edge rst_n ce we addr din ready]} {
            dict set edges $edge [list $rst_n $ce $we $addr $din $ready]
        }
    }
    if {[dict size $edges] != 105} {
        error "expected 105 edges from the sequence, got [dict size $edges]"
    }
    return $edges
}

test macro-sequence-reads "the stimulus reads back, through a plain memory, exactly the typed reads" -body {
    set memory [dict create]
    set reads {}
    dict for {edge sampled} [sequence_edges] {
        lassign $sampled rst_n ce we addr din ready
        if {!$ce || !$ready} {
            continue
        }
        if {$we} {
            dict set memory $addr $din
        } else {
            lappend reads $edge [format 0x%02x [dict get $memory $addr]]
        }
    }
    expr {$reads eq [concat $::setup_read [join $::typed_reads]]}
} -result 1

test macro-sequence-early "writes are asked for from reset release up to the edge that raises ready" -body {
    set early {}
    dict for {edge sampled} [sequence_edges] {
        lassign $sampled rst_n ce we addr din ready
        if {$edge < 36 && $ce && $we} {
            lappend early $edge
        }
    }
    list [lindex $early 0] [lindex $early end] [llength $early]
} -result {3 35 33}

cleanupTests
