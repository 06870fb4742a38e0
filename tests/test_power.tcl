package require tcltest 2.5
namespace import -force ::tcltest::*
source [file join $::project tests deck_case.tcl]

set power_nominal {sense_ma 0.5 out0_read2 0 q0_write2 1.2}

# Run the bench's measurements on the known waveforms, return the log text
proc power_measure {changes {case power_waves.sp}} {
    return [deck_case::measure power.sp $::power_nominal $changes $case]
}

proc power_figures {log names} {
    return [deck_case::figures $log $names %.2f]
}

test power-groups "each group's energy a cycle is its own supply's charge over edges 3 to 6" -body {
    power_figures [power_measure {}] {sense_pj array_pj rows_pj timing_pj registers_pj outputs_pj}
} -result {6.00 3.00 1.20 2.40 1.80 0.60}

test power-total "the total, the periphery and the power at 100 MHz add the groups" -body {
    power_figures [power_measure {}] {total_pj periphery_pj total_mw}
} -result {15.00 9.00 1.50}

test power-sense-larger "a larger sense current moves the sense figure alone" -body {
    power_figures [power_measure {sense_ma 1.0}] {sense_pj periphery_pj}
} -result {12.00 9.00}

test power-reads "every measured read right and every write done" -body {
    power_figures [power_measure {}] {reads_ok writes_ok}
} -result {1.00 1.00}

test power-stuck-read "a read that leaves dout at the previous bit fails reads_ok" -body {
    power_figures [power_measure {out0_read2 1.2}] {reads_ok writes_ok}
} -result {0.00 1.00}

test power-lost-write "a write that leaves its cell at the old value fails writes_ok" -body {
    power_figures [power_measure {q0_write2 0}] {reads_ok writes_ok}
} -result {1.00 0.00}

test power-no-supply "waveforms without a supply's source stop with an error and print no figure" -setup {
    set dir [makeDirectory power_meas]
    set text [sim::read_file [file join $::project tests cases power_waves.sp]]
    regsub -all -line {^(vrows|irows) .*$} $text {} text
    set broken [file join $dir no_rows.sp]
    set out [open $broken w]
    puts $out $text
    close $out
} -body {
    set log [power_measure {} $broken]
    list [regexp -line {^error:} $log] [regexp -line {^sense_pj} $log]
} -result {1 0}

test power-no-dout "waveforms without dout1 stop with an error and print no figure" -setup {
    set dir [makeDirectory power_meas]
    set text [sim::read_file [file join $::project tests cases power_waves.sp]]
    regsub -line {^vdout1 .*$} $text {} text
    set broken [file join $dir no_dout.sp]
    set out [open $broken w]
    puts $out $text
    close $out
} -body {
    set log [power_measure {} $broken]
    list [regexp -line {^error:} $log] [regexp -line {^reads_ok} $log]
} -result {1 0}

cleanupTests
