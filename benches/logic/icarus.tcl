# Icarus runs for the controller's benches

source [file join [file dirname [file dirname [file normalize [info script]]]] lib sim.tcl]

namespace eval icarus {
    variable project [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable controller {rtl/meisa_clock_gate.sv rtl/meisa_column_search.sv rtl/meisa_ctrl.sv}
    variable model model/meisa.sv
    variable parameters tests/cases/model_params_typical.txt
}

# Compiles the sources (relative to the project) and runs the image, returns the log text.
# A compile error, a missing file, a non-zero exit or a fatal message is an error.
proc icarus::run {name sources args} {
    variable project
    set dir [sim::setting dir]
    set paths {}
    foreach source $sources {
        set path [file join $project $source]
        if {![file readable $path]} {
            error "$source is missing"
        }
        lappend paths $path
    }
    set image [file join $dir $name.vvp]
    set compile_log [file join $dir $name.compile.log]
    file delete $image
    if {[catch {exec iverilog -g2012 -o $image {*}$paths >& $compile_log} message]} {
        error "iverilog failed on $name: [string trim [sim::read_file $compile_log]]"
    }

    set log [file join $dir $name.log]
    set failed [catch {exec vvp -n $image {*}$args >& $log} message]
    set text [sim::read_file $log]
    if {[regexp -line {^\s*(?:ERROR|FATAL|Error|Fatal)\y.*$} $text match]} {
        error "vvp failed in $name: '$match', see $log"
    }
    if {$failed} {
        error "vvp exited with an error in $name: $message, see $log"
    }
    return $text
}

# The one 'name = N' line that a bench prints, N a count
proc icarus::count {text name} {
    set lines [regexp -all -inline -line "^\\s*$name\\s*=.*$" $text]
    if {[llength $lines] == 0} {
        error "no '$name = N' line in the log"
    }
    if {[llength $lines] > 1} {
        error "'$name' is printed [llength $lines] times"
    }
    if {![regexp "^\\s*$name\\s*=\\s*(\[0-9\]+)\\s*$" [lindex $lines 0] -> count]} {
        error "'[string trim [lindex $lines 0]]' holds no count"
    }
    scan $count %d count
    return $count
}

proc icarus::parameters_plusarg {} {
    variable project
    variable parameters
    set path [file join $project $parameters]
    if {![file readable $path]} {
        error "$parameters is missing"
    }
    return +meisa_params=$path
}
