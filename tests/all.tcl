#!/usr/bin/env tclsh
# Runs every tests/test_*.tcl and closes with 'N passed, N failed'.

package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set ::project [file dirname $here]
::tcltest::configure -verbose e

# Count each file's results before tcltest resets them
set ::passed 0
set ::failed 0
rename ::tcltest::cleanupTests ::tcltest::original_cleanup
proc ::tcltest::cleanupTests {args} {
    incr ::passed $::tcltest::numTests(Passed)
    incr ::failed $::tcltest::numTests(Failed)
    uplevel 1 ::tcltest::original_cleanup {*}$args
}

foreach path [lsort [glob -nocomplain -directory $here test_*.tcl]] {
    if {[catch {uplevel #0 [list source $path]} message]} {
        puts "ERROR in [file tail $path]: $message"
        incr ::failed
    }
}
puts "$::passed passed, $::failed failed"
exit [expr {$::failed > 0}]
