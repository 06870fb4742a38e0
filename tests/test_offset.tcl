package require tcltest 2.5
namespace import -force ::tcltest::*
source [file join $::project benches offset.tcl]

proc case_text {name} {
    sim::read_file [file join $::project tests cases $name]
}

proc near {a b} {
    expr {abs($a - $b) < 1e-9}
}

test figures-untrimmed-positive "untrimmed is the mean of codes 15 and 16, skew toward blb" -body {
    set figures [offset::figures 3.0 5.0 0.4 18]
    list [near [dict get $figures untrimmed_mv] 4.0] [near [dict get $figures step_mv] 2.0]
} -result {1 1}

test figures-untrimmed-negative "a skew toward bl gives a negative mean" -body {
    set figures [offset::figures -7.5 -5.5 -0.2 9]
    list [near [dict get $figures untrimmed_mv] -6.5] [near [dict get $figures step_mv] 2.0]
} -result {1 1}

test figures-step-sign "codes 15 and 16 swapped give a negative step" -body {
    set figures [offset::figures 1.2 -1.3 0.0 15]
    list [near [dict get $figures step_mv] -2.5] [near [dict get $figures untrimmed_mv] -0.05]
} -result {1 1}

test figures-trimmed "the trimmed figure is the size of the calibrated offset" -body {
    list [dict get [offset::figures 0 2 -1.75 12] trimmed_mv] [dict get [offset::figures 0 2 1.25 12] trimmed_mv]
} -result {1.75 1.25}

test figures-margin-ends "codes 0 and 31 leave no margin" -body {
    list [dict get [offset::figures 0 2 1 0] code_margin] [dict get [offset::figures 0 2 1 31] code_margin]
} -result {0 0}

test figures-margin-middle "middle codes count to the nearer end" -body {
    lmap code {1 3 15 16 28 30} {dict get [offset::figures 0 2 1 $code] code_margin}
} -result {1 3 15 15 3 1}

test figures-bad-code "a code outside 0 to 31 fails" -body {
    offset::figures 0 2 1 32
} -returnCodes error -match glob -result "code '32'*"

test figures-garbled "an offset that is no number fails" -body {
    offset::figures 0 nan 1 16
} -returnCodes error -match glob -result "offset 'nan'*"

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

test side-levels "a decision is read against half supply" -body {
    set text "supply_v = 1.08\nhigh_v = 0.58\nlow_v = 0.5\n"
    list [offset::side $text high_v] [offset::side $text low_v]
} -result {1 0}

test side-missing "a failed measure of a decision fails" -body {
    offset::side "supply_v = 1.2\nError: measure out_v failed!\n" out_v
} -returnCodes error -match glob -result "no value of out_v*"

# Stand-in for the simulation: the bitline sees 0.08 of the setting, and the
# amplifier flips at a known split in mV for each code
proc fake_decide {thresholds code split} {
    dict set offset::measured $split [expr {0.08 * $split}]
    expr {1000.0 * 0.08 * $split >= [dict get $thresholds $code]}
}

proc with_fake {thresholds body} {
    rename offset::decide real_decide
    proc offset::decide {code split} "fake_decide [list $thresholds] \$code \$split"
    catch {uplevel 1 $body} result options
    rename offset::decide {}
    rename real_decide offset::decide
    return -options $options $result
}

test at-wide "the wide search finds a known offset in mV of split" -body {
    with_fake {15 -3.7} {
        set value [offset::at 15]
        list [expr {abs($value + 3.7) < 0.1}] [expr {abs($offset::gain - 0.08) < 1e-9}]
    }
} -result {1 1}

test at-narrow "a narrow bracket uses the measured gain" -body {
    with_fake {15 2.0 16 4.1} {
        offset::at 15
        expr {abs([offset::at 16 {0 10}] - 4.1) < 0.1}
    }
} -result 1

test at-fallback "a narrow bracket without the flip falls back to the wide search" -body {
    with_fake {15 2.0 9 -21.5} {
        offset::at 15
        expr {abs([offset::at 9 {-8 8}] + 21.5) < 0.1}
    }
} -result 1

test at-no-flip "an offset outside the wide search fails" -body {
    with_fake {15 2.0 31 80.0} {
        offset::at 15
        offset::at 31 {-8 8}
    }
} -returnCodes error -match glob -result "no flip between*"

cleanupTests
