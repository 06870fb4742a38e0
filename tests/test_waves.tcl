package require tcltest 2.5
namespace import -force ::tcltest::*
source [file join $::project benches lib waves.tcl]

set cases [file join $::project tests cases]
set ramp [waves::read [file join $cases waves_ramp.txt]]
set times [waves::column $ramp time]

test waves-at "interpolates between points" -body {
    format %.3f [waves::at $times [waves::column $ramp v(a)] 0.25e-9]
} -result 0.300

test waves-rise "finds a rising crossing" -body {
    format %.3e [waves::crossing $times [waves::column $ramp v(a)] 0.6 rise 0 2e-9]
} -result 5.000e-10

test waves-fall "finds a falling crossing, not the rising one" -body {
    format %.3e [waves::crossing $times [waves::column $ramp v(a)] 0.3 fall 0 2e-9]
} -result 1.750e-09

test waves-window "a crossing outside the window is not found" -body {
    waves::crossing $times [waves::column $ramp v(a)] 0.6 rise 0.6e-9 1.5e-9
} -returnCodes error -match glob -result "no rise*"

test waves-outside "a time past the run is an error" -body {
    waves::at $times [waves::column $ramp v(a)] 3e-9
} -returnCodes error -match glob -result "*outside the run*"

test waves-missing-vector "a missing vector is an error" -body {
    waves::column $ramp v(c)
} -returnCodes error -match glob -result "no vector*"

test waves-missing-file "a missing file is an error" -body {
    waves::read [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result "no waveform file*"

test waves-short-row "a short row is an error" -body {
    waves::read [file join $cases waves_garbled.txt]
} -returnCodes error -match glob -result "*has 2 values, not 3"

test waves-text "a word that is no number is an error" -body {
    waves::read [file join $cases waves_text.txt]
} -returnCodes error -match glob -result "*is no number"

test waves-maximum-peak "the peak inside the window is taken" -body {
    waves::maximum $times [waves::column $ramp v(a)] 0.2e-9 1.8e-9
} -result 1.2

test waves-maximum-ends "a window without a point inside takes its interpolated ends" -body {
    format %.3f [waves::maximum $times [waves::column $ramp v(b)] 1.25e-9 1.5e-9]
} -result 0.600

test waves-maximum-falling "a falling vector gives its level at the window start" -body {
    format %.3f [waves::maximum $times [waves::column $ramp v(b)] 0.5e-9 0.9e-9]
} -result 0.600

test waves-maximum-empty "an empty window is an error" -body {
    waves::maximum $times [waves::column $ramp v(a)] 1e-9 1e-9
} -returnCodes error -match glob -result "empty window*"

cleanupTests
