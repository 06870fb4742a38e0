package require tcltest 2.5
namespace import -force ::tcltest::*
source [file join $::project benches lib sim.tcl]

test value-last "the last of several values is taken" -body {
    sim::value "x = 1.5\nfoo\nx = -2.5e-3 targ=1\n" x
} -result -2.5e-3

test value-missing "a missing value is an error" -body {
    sim::value "y = 1\n" x
} -returnCodes error -match glob -result "no value of x*"

test value-garbled "a value that is no number is an error" -body {
    sim::value "x = failed\n" x
} -returnCodes error -match glob -result "no value of x*"

test setting-missing "a command bench outside signoff fails" -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    sim::setting dir
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result "SIGNOFF_DIR is not set*"

cleanupTests
