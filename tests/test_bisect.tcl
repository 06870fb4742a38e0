package require tcltest 2.5
namespace import -force ::tcltest::*
source [file join $::project benches lib bisect.tcl]

# Decision stand-ins
proc above {threshold x} {
    incr ::calls
    expr {$x >= $threshold ? 1 : 0}
}
proc below {threshold x} {
    incr ::calls
    expr {$x < $threshold ? 1 : 0}
}
proc always {answer x} {
    return $answer
}
proc garbled_near {threshold x} {
    if {abs($x - $threshold) < 0.01} {
        return "1.2e+00"
    }
    expr {$x >= $threshold ? 1 : 0}
}

test bisect-rising "a rising decision is found to the count's resolution" -body {
    set result [bisect::search {above 0.0123} -0.05 0.05 20]
    expr {abs([bisect::middle $result] - 0.0123) < 1e-6}
} -result 1

test bisect-falling "a falling decision is found, with its sign kept" -body {
    set result [bisect::search {below -0.0071} -0.05 0.05 20]
    list [expr {abs([bisect::middle $result] + 0.0071) < 1e-6}] [dict get $result at_lo] [dict get $result at_hi]
} -result {1 1 0}

test bisect-bracket "the final bracket holds the threshold and has the expected width" -body {
    set result [bisect::search {above 0.02} -0.04 0.04 8]
    set lo [dict get $result lo]
    set hi [dict get $result hi]
    list [expr {$lo < 0.02 && 0.02 <= $hi}] [expr {abs(($hi - $lo) - 0.08 / 256) < 1e-12}]
} -result {1 1}

test bisect-count "both ends and then exactly count points are simulated" -body {
    set ::calls 0
    bisect::search {above 0.001} -1 1 7
    set ::calls
} -result 9

test bisect-no-flip "a bracket that holds no flip fails" -body {
    bisect::search {always 1} -0.05 0.05 10
} -returnCodes error -match glob -result "no flip between*"

test bisect-outside "a threshold outside the bracket fails" -body {
    bisect::search {above 0.2} -0.05 0.05 10
} -returnCodes error -match glob -result "no flip between*"

test bisect-garbled "a decision that is not 0 or 1 fails" -body {
    bisect::search {always unresolved} -0.05 0.05 10
} -returnCodes error -match glob -result "no decision at*"

test bisect-garbled-late "a garbled answer in the middle of a search fails" -body {
    bisect::search {garbled_near 0.003} -0.05 0.05 10
} -returnCodes error -match glob -result "no decision at*"

test bisect-empty "an empty answer fails" -body {
    bisect::search {always ""} -0.05 0.05 10
} -returnCodes error -match glob -result "no decision at*"

test bisect-bad-bracket "a reversed bracket fails" -body {
    bisect::search {above 0} 0.05 -0.05 10
} -returnCodes error -match glob -result "bad bracket*"

cleanupTests
