package require tcltest 2.5
namespace import -force ::tcltest::*
source [file join $::project benches rnm.tcl]

# Sweep points {x, q - qn} of a function over x from $start in $count steps of $step
proc sweep {start step count function} {
    set points {}
    for {set i 0} {$i <= $count} {incr i} {
        set x [expr {$start + $i * $step}]
        lappend points [list $x [apply [list x $function] $x]]
    }
    return $points
}

test flip-rising "a 0 that flips at +0.37 V, between two points" -body {
    format %.4f [rnm::flip_point [sweep 0 0.013 80 {expr {$x - 0.37}}] 0]
} -result 0.3700

test flip-falling "a 1 that flips at -0.25 V on a negative sweep" -body {
    format %.4f [rnm::flip_point [sweep 0 -0.01 120 {expr {0.25 + $x}}] 1]
} -result -0.2500

test flip-jump "a fold jumps between two points and lands between them" -body {
    format %.4f [rnm::flip_point [sweep 0 0.01 100 {expr {$x < 0.505 ? -1.1 : 1.1}}] 0]
} -result 0.5050

test flip-first "the first change of sign counts, not a later one" -body {
    format %.3f [rnm::flip_point [sweep 0 0.01 100 {expr {$x < 0.2 ? -1.0 : ($x < 0.6 ? 1.0 : -1.0)}}] 0]
} -result 0.195

test flip-never "a cell that never flips is an error" -body {
    rnm::flip_point [sweep 0 0.01 120 {expr {-1.0 + 0.1 * $x}}] 0
} -returnCodes error -match glob -result "the cell never flips up to 1.2*"

test flip-wrong-state "a sweep that starts in the other state is an error" -body {
    rnm::flip_point [sweep 0 0.01 120 {expr {0.5 - $x}}] 0
} -returnCodes error -result "the cell does not hold 0 at the start of the sweep"

test read-sweep "wrdata rows give x and q - qn" -body {
    rnm::read_sweep " 0.0 0.1 0.0 1.1\n 1e-3 0.15 1e-3 1.05\n"
} -result {{0.0 -1.0} {1e-3 -0.9}}

test read-garbled "a row with no number is an error" -body {
    rnm::read_sweep "0.0 0.1 0.0 1.1\n1e-3 nan 1e-3 1.05\n"
} -returnCodes error -match glob -result "sweep row holds no number*"

test read-short "a row with a missing column is an error" -body {
    rnm::read_sweep "0.0 0.1 0.0 1.1\n1e-3 0.2 1e-3\n"
} -returnCodes error -match glob -result "sweep row is not*"

test read-empty "an empty sweep is an error" -body {
    rnm::read_sweep ""
} -returnCodes error -result "sweep has fewer than two points"

cleanupTests
