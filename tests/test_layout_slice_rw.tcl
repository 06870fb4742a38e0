package require tcltest 2.5
namespace import -force ::tcltest::*
source [file join $::project benches lib sim.tcl]

# The slice bench's measurements run on known waveforms; returns the log text
proc slice_rw_measure {waves params} {
    set text [sim::read_file [file join $::project benches slice_rw.sp]]
    if {![regexp -lineanchor -- {^\.control\n.*?^\.endc$} $text block]} {
        error "no .control block in benches/slice_rw.sp"
    }
    set dir [makeDirectory slice_rw_meas]
    set deck [file join $dir case.sp]
    set out [open $deck w]
    puts $out "* measurement case"
    dict for {name value} [dict merge {vdd 1.2 r0 0 r1 1.2 r2 1.2 r3 0 s0 0.5 s1 0.3 s2 0.2 s3 0.4} $params] {
        puts $out ".param $name=$value"
    }
    puts $out ".include [file join $::project tests cases $waves]"
    puts $out $block
    puts $out ".end"
    close $out
    catch {exec ngspice -b $deck 2>@1} log
    return $log
}

proc slice_rw_figures {params} {
    set log [slice_rw_measure slice_rw_waves.sp $params]
    format "%g %.1f" [sim::value $log reads_ok] [sim::value $log split_mv]
}

test slice-rw-known "four right reads and the smallest split" -body {
    slice_rw_figures {}
} -result {4 200.0}

test slice-rw-each-read "a wrong level in any one read costs that read" -body {
    lmap read {r0 r1 r2 r3} {
        lindex [slice_rw_figures [list $read [expr {[string index $read 1] in {0 3} ? 1.2 : 0}]]] 0
    }
} -result {3 3 3 3}

test slice-rw-order "reads in the swapped order of the bits count none" -body {
    slice_rw_figures {r0 1.2 r1 0 r2 0 r3 1.2}
} -result {0 200.0}

test slice-rw-mid-rail "an output short of 10 % of a rail is no read" -body {
    lmap level {0.15 0.6 1.05} {
        lindex [slice_rw_figures [list r1 $level]] 0
    }
} -result {3 3 3}

test slice-rw-smallest "the smallest split is found in either order and whatever its sign" -body {
    list [lindex [slice_rw_figures {s0 0.1 s1 0.3 s2 0.5 s3 0.7}] 1] \
        [lindex [slice_rw_figures {s0 0.7 s1 0.5 s2 0.3 s3 -0.1}] 1]
} -result {100.0 100.0}

test slice-rw-missing "waveforms without sa_out give no figure" -body {
    set log [slice_rw_measure slice_rw_no_sa_out.sp {}]
    sim::value $log reads_ok
} -returnCodes error -match glob -result "no value of reads_ok*"

cleanupTests
