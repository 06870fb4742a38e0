# Reset test: controller and core model outputs known at every clock edge, in Icarus

source [file join [file dirname [file normalize [info script]]] logic icarus.tcl]

namespace eval reset {}

proc reset::unknowns {text} {
    set edges [icarus::count $text judged_edges]
    if {$edges == 0} {
        error "the test judged no clock edge"
    }
    return [list $edges [icarus::count $text unknown_outputs]]
}

proc reset::main {} {
    set sources [concat $icarus::controller [list $icarus::model benches/logic/meisa_reset_tb.sv]]
    set text [icarus::run reset $sources [icarus::parameters_plusarg]]
    lassign [reset::unknowns $text] edges unknowns
    foreach line [regexp -all -inline -line {^(?:UNKNOWN|NOT READY) .*$} $text] {
        puts stderr $line
    }
    puts "judged_edges = $edges"
    puts "unknown_outputs = $unknowns"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {reset::main} message]} {
        puts stderr "reset: $message"
        exit 1
    }
}
