package require tcltest 2.5
namespace import -force ::tcltest::*
source [file join $::project benches offset.tcl]

proc case_text {name} {
    sim::read_file [file join $::project tests cases $name]
}

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) < $tolerance}
}

# figures

test figures-untrimmed-positive "untrimmed is the mean of codes 15 and 16, skew toward blb" -body {
    set figures [offset::figures 3.0 5.0 0.4 18 -1.6 2.5]
    list [near [dict get $figures untrimmed_mv] 4.0] [near [dict get $figures step_15_16_mv] 2.0]
} -result {1 1}

test figures-untrimmed-negative "a skew toward bl gives a negative mean" -body {
    set figures [offset::figures -7.5 -5.5 -0.2 9 -2.0 1.7]
    list [near [dict get $figures untrimmed_mv] -6.5] [near [dict get $figures step_15_16_mv] 2.0]
} -result {1 1}

test figures-step-sign "codes 15 and 16 swapped give a negative 15 to 16 step" -body {
    set figures [offset::figures 1.2 -1.3 0.0 15 -1.9 1.2]
    list [near [dict get $figures step_15_16_mv] -2.5] [near [dict get $figures untrimmed_mv] -0.05]
} -result {1 1}

test figures-trimmed "the trimmed figure is the size of the calibrated offset" -body {
    list [dict get [offset::figures 0 2 -1.75 12 -3.5 0.25] trimmed_mv] [dict get [offset::figures 0 2 1.25 12 -0.75 3.5] trimmed_mv]
} -result {1.75 1.25}

test figures-steps-upper "the larger step lies above the calibrated code" -body {
    set figures [offset::figures 0 2 -0.5 12 -1.9 2.3]
    list [near [dict get $figures step_mv] 2.8] [near [dict get $figures smallest_step_mv] 1.4]
} -result {1 1}

test figures-steps-lower "the larger step lies below the calibrated code" -body {
    set figures [offset::figures 0 2 -0.5 12 -3.3 0.9]
    list [near [dict get $figures step_mv] 2.8] [near [dict get $figures smallest_step_mv] 1.4]
} -result {1 1}

test figures-steps-ends "codes 0 and 31 have one neighbour, which gives both steps" -body {
    set low [offset::figures 0 2 -0.5 0 "" 1.6]
    set high [offset::figures 0 2 -0.5 31 -2.7 ""]
    list [dict get $low step_mv] [dict get $low smallest_step_mv] [dict get $high step_mv] [dict get $high smallest_step_mv]
} -result {2.1 2.1 2.2 2.2}

test figures-neighbour-outside "an offset given for a code beyond 31 fails" -body {
    offset::figures 0 2 -0.5 31 -2.7 1.0
} -returnCodes error -match glob -result "an offset at code 32*"

test figures-neighbour-missing "a neighbour inside 0 to 31 without an offset fails" -body {
    offset::figures 0 2 -0.5 12 "" 1.0
} -returnCodes error -match glob -result "offset '' at code 11*"

test figures-margin-ends "codes 0 and 31 leave no margin" -body {
    list [dict get [offset::figures 0 2 1 0 "" 3] code_margin] [dict get [offset::figures 0 2 1 31 -1 ""] code_margin]
} -result {0 0}

test figures-margin-middle "middle codes count to the nearer end" -body {
    lmap code {1 3 15 16 28 30} {dict get [offset::figures 0 2 1 $code -1 3] code_margin}
} -result {1 3 15 15 3 1}

test figures-bad-code "a code outside 0 to 31 fails" -body {
    offset::figures 0 2 1 32 -1 ""
} -returnCodes error -match glob -result "code '32'*"

test figures-garbled "an offset that is no number fails" -body {
    offset::figures 0 nan 1 16 -1 3
} -returnCodes error -match glob -result "offset 'nan'*"

# reading a decision from the log

test latch-sides "outp above outn is bl, below is blb" -body {
    list [offset::latch "out_v = 1.2e-3\n" out_v] [offset::latch "out_v = -4.0e-1\n" out_v]
} -result {1 0}

test latch-zero "an exactly balanced latch is no decision" -body {
    offset::latch "out_v = 0.0\n" out_v
} -returnCodes error -match glob -result "out_v is exactly zero*"

test latch-decision-log "a decision log reads as bl with code 21 on the trims" -body {
    set text [case_text offset_decision.log]
    list [offset::latch $text out_v] [offset::code $text] [sim::value $text split_v]
} -result {1 21 -1.243000e-03}

test latch-garbled "a value that is no number fails" -body {
    offset::latch [case_text offset_decision_garbled.log] out_v
} -returnCodes error -match glob -result "no value of out_v*"

test code-read "the code is read from the five trim levels, trim0 the LSB" -body {
    offset::code [case_text sense_calibration.log]
} -result 22

test code-mid-level "a trim level between the rails fails" -body {
    offset::code [case_text sense_calibration_mid.log]
} -returnCodes error -match glob -result "trim3_v is at*"

test code-missing "a failed measure of a trim level fails" -body {
    offset::code [case_text sense_calibration_missing.log]
} -returnCodes error -match glob -result "no value of trim2_v*"

test bit-levels "levels near each rail read as 1 and 0" -body {
    set text "supply_v = 1.08\nready_v = 1.05\ncal_v = 0.02\n"
    list [offset::bit $text ready_v] [offset::bit $text cal_v]
} -result {1 0}

# net names inside the column slice

test separator-schematic "a schematic slice keeps its blocks as subcircuits" -body {
    set netlist [case_text offset_schematic_netlist.sp]
    list [offset::separator $netlist] [offset::outputs [offset::separator $netlist]]
} -result {. {xcolumn.xslice.xsense.outp xcolumn.xslice.xsense.outn}}

test separator-extracted "an extracted slice has flat nets named after the schematic's path" -body {
    set netlist [case_text offset_extracted_netlist.sp]
    list [offset::separator $netlist] [offset::outputs [offset::separator $netlist]]
} -result {_ {xcolumn.xslice.xsense_outp xcolumn.xslice.xsense_outn}}

test separator-missing "a netlist without the column slice fails" -body {
    offset::separator [case_text offset_no_slice_netlist.sp]
} -returnCodes error -match glob -result "the netlist defines no column_slice*"

test initial-schematic "initial conditions reach cells, latch and the plates the trim has" -body {
    set text [offset::initial 1.2 . [case_text offset_schematic_netlist.sp]]
    list [string match "*v(xcolumn.xslice.xcell0.qn)=1.2 *" $text] [string match "*v(xcolumn.xcell15.q)=1.2 *" $text] \
        [string match "*v(xcolumn.xslice.xsense.hold)=1.2*" $text] [regexp -all {xtrim\.mid} $text]
} -result {1 1 1 1}

test initial-extracted "an extracted slice gets flat names and no plate it lacks" -body {
    set text [offset::initial 1.08 _ [case_text offset_extracted_netlist.sp]]
    list [string match "*v(xcolumn.xslice.xcell1_q)=1.08 *" $text] [string match "*v(xcolumn.xslice.xcell0_q)=0 *" $text] \
        [string match "*v(xcolumn.xslice.xsense_hold)=1.08*" $text] [regexp -all {mid} $text]
} -result {1 1 1 0}

# sources of one decision

test sources-trims "the trims step from the previous code's bits to this code's, held bits stay flat" -body {
    set offset::supply 1.2
    set offset::trim_time 0.38e-9
    set commands [offset::sources 5 18 0.02]
    list [lindex $commands 0] [lindex $commands 1] [lindex $commands 3] [lindex $commands 4] [lindex $commands 5] [lindex $commands 6]
} -result [list \
    {alter @vtrim0[pwl] = [ 0 0.0 0.38n 0.0 0.41n 1.2 ]} \
    {alter @vtrim1[pwl] = [ 0 1.2 0.38n 1.2 0.41n 0.0 ]} \
    {alter @vtrim3[pwl] = [ 0 0.0 10n 0.0 ]} \
    {alter @vtrim4[pwl] = [ 0 1.2 0.38n 1.2 0.41n 0.0 ]} \
    {alter @vsplit_bl[pwl] = [ 0 0 0.5n 0 0.6n 0.01 ]} \
    {alter @vsplit_blb[pwl] = [ 0 0 0.5n 0 0.6n -0.01 ]}]

test sources-held "a decision at its previous code has no trim edge" -body {
    set offset::supply 1.2
    llength [lsearch -all [offset::sources 13 13 0] "*0.41n*"]
} -result 0

# resolve time of a decision

proc growth {start tau times} {
    lmap time $times {expr {$start * exp(($time - 1.5e-9) / $tau)}}
}
set ::times {1.5e-9 1.6e-9 1.7e-9 1.8e-9 1.9e-9 2.0e-9}

test resolve-known "an exponential from 10 mV at 1.5 ns with 0.1 ns reaches 0.3 V at 1.84 ns" -body {
    set result [offset::resolve $::times [growth 0.01 1e-10 $::times] 0.3]
    list [near [dict get $result late] [expr {1.5e-9 + 1e-10 * log(30.0)}] 1e-13] [near [dict get $result tau] 1e-10 1e-14]
} -result {1 1}

test resolve-negative "a decision toward blb resolves on the negative side" -body {
    set values [lmap value [growth 0.02 0.8e-10 $::times] {expr {-$value}}]
    near [dict get [offset::resolve $::times $values 0.3] late] [expr {1.5e-9 + 0.8e-10 * log(15.0)}] 1e-13
} -result 1

test resolve-reversed "the level counts only on the side the latch finally took" -body {
    set values {0.35 0.2 -0.01 -0.03 -0.09 -0.27}
    set result [offset::resolve $::times $values 0.3]
    near [dict get $result late] [expr {2.0e-9 + 1e-10 / log(3.0) * log(0.3 / 0.27)}] 1e-13
} -result 1

test resolve-late "a decision short of the level is carried on at its last growth" -body {
    set result [offset::resolve $::times [growth 0.0001 1e-10 $::times] 0.3]
    list [near [dict get $result late] [expr {1.5e-9 + 1e-10 * log(3000.0)}] 1e-13] [near [dict get $result tau] 1e-10 1e-14]
} -result {1 1}

test resolve-early "a decision resolved before the first sample has no resolve time" -body {
    offset::resolve $::times {0.5 0.9 1.1 1.2 1.2 1.2} 0.3
} -result {late {} tau {}}

test resolve-stalled "a difference that stops growing has no resolve time" -body {
    offset::resolve $::times {0.001 0.002 0.003 0.004 0.004 0.003} 0.3
} -result {late {} tau {}}

test resolve-garbled "a latch sample that is no number fails" -body {
    offset::resolve $::times {0.001 0.002 nan 0.004 0.01 0.03} 0.3
} -returnCodes error -match glob -result "latch sample 'nan'*"

test resolve-lengths "samples and times of different counts fail" -body {
    offset::resolve $::times {0.001 0.002} 0.3
} -returnCodes error -match glob -result "6 sample times for 2 latch samples*"

# Stand-in for the simulation: the bitline split is 0.08 of the setting plus a
# release split, and the amplifier flips at a known split in mV for each code.
# Codes without an entry follow 1.5 mV a code from the entry for code 16. The
# latch reaches its level at 2.1 ns for 1 mV from the threshold and 0.1 ns
# earlier for every factor e further.
set ::release_mv 0.0
set ::moving_mv 0.0
proc fake_threshold {thresholds code} {
    if {[dict exists $thresholds $code]} {
        return [dict get $thresholds $code]
    }
    expr {[dict get $thresholds 16] + 1.5 * ($code - 16)}
}
proc fake_decide {thresholds code previous split} {
    incr ::fake_calls
    lappend ::fake_codes $code
    set measured [expr {0.08 * $split + 1e-3 * $::release_mv + ($code != $previous ? 1e-3 * $::moving_mv : 0.0)}]
    set distance [expr {max(1e-6, abs(1000.0 * $measured - [fake_threshold $thresholds $code]))}]
    set result [dict create \
        decision [expr {1000.0 * $measured >= [fake_threshold $thresholds $code]}] \
        late [expr {2.1e-9 - 1e-10 * log($distance)}] tau 1e-10 split $measured]
    dict set offset::measured $split $result
    return $result
}

proc with_fake {thresholds body} {
    rename offset::decide real_decide
    proc offset::decide {code previous split} "fake_decide [list $thresholds] \$code \$previous \$split"
    set offset::gain ""
    set offset::released {}
    set offset::references {}
    set offset::searched [dict create]
    set offset::crossed {}
    set ::fake_calls 0
    set ::fake_codes {}
    catch {uplevel 1 $body} result options
    rename offset::decide {}
    rename real_decide offset::decide
    return -options $options $result
}

test search-path-high "an amplifier that needs a high code walks the controller's path up" -body {
    with_fake {16 -11.2} {
        offset::search
    }
} -result {23 {16 1 24 0 20 1 22 1 23 1}}

test search-path-low "an amplifier that needs a low code walks the controller's path down" -body {
    with_fake {16 9.1} {
        offset::search
    }
} -result {9 {16 0 8 1 12 0 10 0 9 1}}

test search-ends "offsets beyond the range end at codes 31 and 0" -body {
    list [with_fake {16 -80.0} {lindex [offset::search] 0}] [with_fake {16 80.0} {lindex [offset::search] 0}]
} -result {31 0}

test search-release "the search's decisions give the release split" -body {
    set ::release_mv 0.4
    set value [with_fake {16 -2.0} {
        offset::search
        offset::release
    }]
    set ::release_mv 0.0
    near $value 0.4e-3 1e-12
} -result 1

test search-release-steady "decisions whose trims move stay out of the release split" -body {
    set ::release_mv 0.4
    set ::moving_mv 0.3
    set value [with_fake {16 -2.0} {
        offset::search
        offset::release
    }]
    set ::release_mv 0.0
    set ::moving_mv 0.0
    near $value 0.4e-3 1e-12
} -result 1

test at-first "the first crossing finds a known offset and the coupling gain in a few decisions" -body {
    with_fake {15 -2.7 16 -1.1} {
        set offset::released 0.0
        set value [offset::at 15 -4.0 0.0 0.05 -1.0]
        list [near $value -2.7 0.025] [near $offset::gain 0.08 1e-9] [expr {$::fake_calls <= 4}]
    }
} -result {1 1 1}

test at-neighbour "a later crossing uses the reference time and closes in two or three decisions" -body {
    with_fake {15 -1.3 16 0.35} {
        set offset::released 0.0
        offset::at 15 -4.0 0.0 0.05 -1.0
        set ::fake_calls 0
        set value [offset::at 16 -1.3 2.7 0.1 0.7]
        set reference [expr {[tcl::mathop::+ {*}$offset::references] / [llength $offset::references]}]
        list [near $value 0.35 0.05] [expr {$::fake_calls <= 3}] [near $reference 2.1e-9 1.5e-11]
    }
} -result {1 1 1}

test at-hint "the search's decision near a threshold saves decisions" -body {
    with_fake {15 -1.3 16 0.35} {
        set offset::released 0.0
        offset::at 15 -4.0 0.0 0.05 -1.0
        dict set offset::searched 16 [fake_decide {15 -1.3 16 0.35} 16 15 0.0]
        set ::fake_calls 0
        set value [offset::at 16 -1.3 2.7 0.1 2.7]
        list [near $value 0.35 0.05] $::fake_calls
    }
} -result {1 2}

test at-release "offsets are taken against the split that the release leaves" -body {
    set ::release_mv 0.6
    set result [with_fake {15 -1.1 16 0.4} {
        set offset::released 0.6e-3
        list [offset::at 16 -4.0 0.0 0.05 -1.0] [offset::at 15 -4.0 -0.2 0.05 -1.5]
    }]
    set ::release_mv 0.0
    list [near [lindex $result 0] -0.2 0.025] [near [lindex $result 1] -1.7 0.025]
} -result {1 1}

test at-fallback "a bracket without the flip falls back to the wide search" -body {
    with_fake {15 2.0 9 -21.5} {
        set offset::released 0.0
        near [offset::at 9 -4.0 0.0 0.1 -1.0] -21.5 0.05
    }
} -result 1

test at-no-flip "an offset outside the wide search fails" -body {
    with_fake {15 2.0 31 80.0} {
        set offset::released 0.0
        offset::at 31 -4.0 0.0 0.1 -1.0
    }
} -returnCodes error -match glob -result "no flip between*"

test release-none "offsets need a decision at zero split first" -body {
    set offset::released {}
    offset::release
} -returnCodes error -match glob -result "no decision at zero split*"

test distance-reference "a crossing sets the reference time, which turns a resolve time into a distance" -body {
    with_fake {15 -1.3 16 0.35} {
        set offset::released 0.0
        offset::at 15 -4.0 0.0 0.05 -1.0
        set late [expr {2.1e-9 - 1e-10 * log(0.8)}]
        near [offset::distance [dict create late $late tau 1e-10]] [expr {0.8e-3 / 0.08}] 1e-6
    }
} -result 1

test distance-none "before any crossing there is no distance" -body {
    set offset::references {}
    offset::distance [dict create late 2e-9 tau 1e-10]
} -result ""

test crossings-codes "crossings cover the calibrated code, both neighbours and codes 15 and 16" -body {
    with_fake {16 3.0 10 -0.6 11 1.0 9 -2.1} {
        set offset::released 0.0
        set known [offset::crossings 10]
        list [lsort -integer [dict keys $known]] [near [dict get $known 10] -0.6 0.025] [near [dict get $known 9] -2.1 0.05] [near [dict get $known 11] 1.0 0.05] [near [dict get $known 16] 3.0 0.05]
    }
} -result {{9 10 11 15 16} 1 1 1 1}

test crossings-shared "a calibrated code of 15 measures 15 and 16 once" -body {
    with_fake {16 0.8 15 -0.7 14 -2.2} {
        set offset::released 0.0
        set known [offset::crossings 15]
        list [lsort -integer [dict keys $known]] [lsort -unique $::fake_codes]
    }
} -result {{14 15 16} {14 15 16}}

test crossings-range-low "a search that ended at code 0 finds an offset beyond the usual bracket" -body {
    with_fake {16 30.0 0 9.0 1 10.6} {
        set offset::released 0.0
        set known [offset::crossings 0]
        list [lsort -integer [dict keys $known]] [near [dict get $known 0] 9.0 0.025] [near [dict get $known 1] 10.6 0.05] [near [dict get $known 15] 28.5 0.05]
    }
} -result {{0 1 15 16} 1 1 1}

test crossings-range-high "a search that ended at code 31 finds an offset far below zero" -body {
    with_fake {16 -40.0 31 -17.5 30 -19.1} {
        set offset::released 0.0
        set known [offset::crossings 31]
        list [lsort -integer [dict keys $known]] [near [dict get $known 31] -17.5 0.025] [near [dict get $known 30] -19.1 0.05]
    }
} -result {{15 16 30 31} 1 1}

test crossings-count "a sample far from code 16 takes about three decisions a crossing" -body {
    with_fake {16 7.5 12 -0.9 13 0.7 11 -2.4 15 5.8} {
        set offset::released 0.0
        offset::crossings 12
        expr {$::fake_calls <= 16}
    }
} -result 1

cleanupTests
