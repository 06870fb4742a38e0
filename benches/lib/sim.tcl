# ngspice runs for the command benches

namespace eval sim {}

# Environment that signoff sets for a command bench
proc sim::setting {name} {
    set key SIGNOFF_[string toupper $name]
    if {![info exists ::env($key)] || $::env($key) eq ""} {
        error "$key is not set: run this bench through signoff"
    }
    return $::env($key)
}

# Run one deck body with the corner header and the cells, return the log text.
# Any ngspice error, a time-step failure or a non-zero exit is an error here.
proc sim::run {name body} {
    set dir [sim::setting dir]
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set out [open $deck w]
    puts $out "* $name"
    puts $out ".include [sim::setting header]"
    puts $out ".include [sim::setting netlist]"
    puts $out $body
    puts $out ".end"
    close $out
    set failed [catch {exec ngspice -b $deck >& $log} message]
    set text [sim::read_file $log]
    foreach pattern {{(?m)^\s*(Error|ERROR|Fatal)\y} {Timestep too small} {simulation\(s\) aborted} {(?m)^error:}} {
        if {[regexp -- $pattern $text match]} {
            error "ngspice failed in $name: '$match', see $log"
        }
    }
    if {$failed} {
        error "ngspice exited with an error in $name: $message, see $log"
    }
    return $text
}

proc sim::read_file {path} {
    set in [open $path r]
    set text [read $in]
    close $in
    return $text
}

# The last 'name = number' that a log prints; a missing or failed value is an error
proc sim::value {text name} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set found [regexp -all -inline -line -- "^\\s*$name\\s*=\\s*($number)(?:\\s|$)" $text]
    if {[llength $found] == 0} {
        error "no value of $name in the log"
    }
    return [lindex $found end]
}
