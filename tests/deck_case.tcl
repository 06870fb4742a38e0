# Running a bench deck's control block on a case of known waveforms

source [file join $::project benches lib sim.tcl]

namespace eval deck_case {}

# The deck's measurement block, from .control to .endc
proc deck_case::control {deck} {
    set text [sim::read_file [file join $::project benches $deck]]
    if {![regexp -lineanchor -- {^\.control\n.*?^\.endc$} $text block]} {
        error "no .control block in $deck"
    }
    return $block
}

# The control block of deck on tests/cases/case with parameters nominal and changes; returns the log
proc deck_case::measure {deck nominal changes case} {
    set dir [::tcltest::makeDirectory [file rootname $deck]_meas]
    set path [file join $dir case.sp]
    set out [open $path w]
    puts $out "* $deck measurement case"
    dict for {name value} [dict merge $nominal $changes] {
        puts $out ".param $name=$value"
    }
    puts $out ".include [file join $::project tests cases $case]"
    puts $out [deck_case::control $deck]
    puts $out ".end"
    close $out
    catch {exec ngspice -b $path 2>@1} log
    return $log
}

# Named figures of a log, formatted
proc deck_case::figures {log names format} {
    set figures {}
    foreach name $names {
        lappend figures [format $format [sim::value $log $name]]
    }
    return $figures
}
