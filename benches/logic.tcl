# Self-checking controller bench around the core model, in Icarus

source [file join [file dirname [file normalize [info script]]] logic icarus.tcl]

namespace eval logic {}

# Failed checks from the bench's log. Each failed check prints a FAIL line, and their number
# must agree with the count, so a truncated or garbled log cannot pass.
proc logic::failures {text} {
    set checks [icarus::count $text checks]
    if {$checks == 0} {
        error "the bench ran no checks"
    }
    set failures [icarus::count $text failures]
    set printed [llength [regexp -all -inline -line {^FAIL .*$} $text]]
    if {$printed != $failures} {
        error "the log counts $failures failures but prints $printed FAIL lines"
    }
    if {$failures > $checks} {
        error "$failures failures out of $checks checks"
    }
    return [list $checks $failures]
}

proc logic::main {} {
    set sources [concat $icarus::controller [list $icarus::model benches/logic/meisa_logic_tb.sv]]
    set text [icarus::run logic $sources [icarus::parameters_plusarg]]
    lassign [logic::failures $text] checks failures
    foreach line [regexp -all -inline -line {^FAIL .*$} $text] {
        puts stderr $line
    }
    puts "checks = $checks"
    puts "failures = $failures"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {logic::main} message]} {
        puts stderr "logic: $message"
        exit 1
    }
}
