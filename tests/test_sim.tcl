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

# ngspice runs of a deck that only echoes, with an empty header and netlist
proc echo_run {text} {
    set dir [file join /tmp meisa_sim_echo_[pid]]
    file mkdir $dir
    foreach name {header netlist} {
        set out [open [file join $dir $name.spice] w]
        puts $out "* empty $name"
        close $out
    }
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) $dir
    set ::env(SIGNOFF_HEADER) [file join $dir header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $dir netlist.spice]
    try {
        return [sim::run echo "v1 a 0 1\nr1 a 0 1k\n.control\nop\necho $text\n.endc"]
    } finally {
        foreach key {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
            unset -nocomplain ::env($key)
        }
        array set ::env $saved
        file delete -force $dir
    }
}

test run-clean "a run that prints no error returns its log" -body {
    string match "*all quiet*" [echo_run "all quiet"]
} -result 1

test run-error-line "an Error line fails the run although ngspice exits 0" -body {
    echo_run "Error: planted message"
} -returnCodes error -match glob -result "ngspice failed in echo: 'Error'*"

cleanupTests
