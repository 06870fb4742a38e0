package require tcltest 2.5
namespace import -force ::tcltest::*
source [file join $::project benches lib sim.tcl]

# Measurement block of a bench deck, from .control to .endc
proc periph_control {path} {
    set text [sim::read_file $path]
    if {![regexp -lineanchor -- {^\.control\n.*?^\.endc$} $text block]} {
        error "no .control block in $path"
    }
    return $block
}

# Run a bench's measurements on the known waveforms, return the log text
proc periph_measure {bench waves params} {
    set dir [makeDirectory periph_meas]
    set deck [file join $dir case.sp]
    set out [open $deck w]
    puts $out "* measurement case"
    dict for {name value} $params {
        puts $out ".param $name=$value"
    }
    puts $out ".include [file join $::project tests cases $waves]"
    puts $out ".tran 5p 30n 0 20p"
    puts $out [periph_control [file join $::project benches blocks $bench]]
    puts $out ".end"
    close $out
    catch {exec ngspice -b $deck 2>@1} log
    return $log
}

# vr is the last node of the first write (0.6 ns after wl), q the last of the second (0.4 ns)
set periph_waves {
    t_wl0 1.7n t_q0 1.9n t_qn0 2.0n t_vl0 2.1n t_vr0 2.3n
    t_wl1 11.7n t_q1 12.1n t_qn1 11.8n t_vl1 11.9n t_vr1 12.0n
    t_pre0 6n t_pre1 16n t_pre2 26n t_bl 6.5n t_blb 16.3n t_read 26.8n
}

test periph-write-last "write time runs from wl to the last of the four nodes" -body {
    set log [periph_measure periph_precharge.sp periph_precharge_waves.sp $periph_waves]
    format "%.3f %.3f" [expr {[sim::value $log write0] * 1e9}] [expr {[sim::value $log write1] * 1e9}]
} -result {0.600 0.400}

test periph-write-order "the last node is found whichever node it is" -body {
    set waves [dict merge $periph_waves {t_q0 2.3n t_vr0 1.9n t_q1 11.8n t_qn1 12.1n}]
    set log [periph_measure periph_precharge.sp periph_precharge_waves.sp $waves]
    format "%.3f %.3f" [expr {[sim::value $log write0] * 1e9}] [expr {[sim::value $log write1] * 1e9}]
} -result {0.600 0.400}

test periph-restore "restore runs from pre_n falling to the bitline within 10 mV of vdd" -body {
    set log [periph_measure periph_precharge.sp periph_precharge_waves.sp $periph_waves]
    set times {}
    foreach name {restore_write0 restore_write1 restore_read} {
        lappend times [format %.3f [expr {[sim::value $log $name] * 1e9}]]
    }
    set times
} -result {0.500 0.300 0.800}

test periph-restore-missing "a bitline that never restores gives no value" -body {
    set log [periph_measure periph_precharge.sp periph_precharge_waves.sp [dict merge $periph_waves {t_bl 40n}]]
    sim::value $log restore_write0
} -returnCodes error -match glob -result "no value of restore_write0*"

test periph-write-missing "a node that never switches gives no write time" -body {
    set waves [dict merge $periph_waves {t_vl1 40n}]
    set log [periph_measure periph_precharge.sp periph_precharge_waves.sp $waves]
    sim::value $log write1
} -returnCodes error -match glob -result "no value of write1*"

test periph-no-control "a bench without its measurement block is an error" -body {
    periph_control [file join $::project tests cases periph_no_control.sp]
} -returnCodes error -match glob -result "no .control block*"

cleanupTests
