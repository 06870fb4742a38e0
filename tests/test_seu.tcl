package require tcltest 2.5
namespace import -force ::tcltest::*
source [file join $::project tests deck_case.tcl]

# Every struck cell kept, every read right, 0.5 V of split at sae
set seu_nominal {
    sae_shift8 0 pre_hold3 0 dout10 0 droop3 0 droop6 0 droop7 0 split18 0.5
    saddle11 0 flip6 0 inner3 1 saddle2 0
}

# Run the bench's measurements on the known waveforms, return the log text
proc seu_measure {changes {case seu_waves.sp}} {
    return [deck_case::measure seu.sp $::seu_nominal $changes $case]
}

proc seu_figures {log} {
    return [deck_case::figures $log {recovered inner_recovered window_kept window_reads_ok} %.0f]
}

test seu-nominal "every strike counts when every cell is kept and every read is right" -body {
    seu_figures [seu_measure {}]
} -result {4 4 8 8}

test seu-place "window strikes start 20% into the window from the wordline's rise to sae" -body {
    set log [seu_measure {}]
    regexp {edge 5: (\S+) ps after the wordline, (\S+) ps before sae} $log -> after before
    format "%.1f %.1f" $after $before
} -result {100.0 400.0}

test seu-saddle "a cell left at q = qn = 0.05 V is not kept, though its word reads right" -body {
    seu_figures [seu_measure {saddle11 1}]
} -result {3 4 8 8}

test seu-stall "a read-back after a read that left dout at the same bit does not count" -body {
    seu_figures [seu_measure {dout10 1.2}]
} -result {3 4 0 8}

test seu-hold "a hold strike while precharge is off does not count" -body {
    seu_figures [seu_measure {pre_hold3 1.5e-9}]
} -result {3 4 8 8}

test seu-late "a window strike that peaks after sae does not count" -body {
    set log [seu_measure {sae_shift8 -0.45e-9}]
    regexp {edge 8: (\S+) ps after the wordline, (\S+) ps before sae, landed (\d)} $log -> after before landed
    list [seu_figures $log] [format "%.1f" $before] $landed
} -result {{4 4 7 8} -50.0 0}

test seu-flip "a window-struck word that turns over after its read-back is not kept" -body {
    seu_figures [seu_measure {flip6 1}]
} -result {4 4 7 8}

test seu-inner "a word lost to a strike on vl counts against the inner strikes alone" -body {
    seu_figures [seu_measure {inner3 0}]
} -result {4 3 8 8}

test seu-inner-saddle "a word left at the saddle by a strike on vl counts against the inner strikes alone, and no in-window read" -body {
    seu_figures [seu_measure {saddle2 1}]
} -result {4 3 8 8}

test seu-droop "the droop is the high bitline at sae against the clean read of the same word" -body {
    set log [seu_measure {droop3 0.45 droop6 0.3 droop7 0.2}]
    list [format %.1f [sim::value $log droop_mv]] [format %.1f [sim::value $log aside_droop_mv]]
} -result {450.0 300.0}

test seu-droop-order "the largest droop of a strike on an unselected cell is found in either read" -body {
    set log [seu_measure {droop6 0.2 droop7 0.3}]
    format %.1f [sim::value $log aside_droop_mv]
} -result {300.0}

test seu-split "the split at sae is the smallest over the clean read-backs" -body {
    set log [seu_measure {split18 0.2}]
    format %.1f [sim::value $log split_at_sae_mv]
} -result {200.0}

test seu-no-dout "waveforms without dout stop ngspice with errors and count nothing" -setup {
    set dir [makeDirectory seu_meas]
    set text [sim::read_file [file join $::project tests cases seu_waves.sp]]
    regsub -line {^vdout .*$} $text {} text
    set broken [file join $dir no_dout.sp]
    set out [open $broken w]
    puts $out $text
    close $out
} -body {
    set log [seu_measure {} $broken]
    list [regexp -line {^Error} $log] [seu_figures $log]
} -result {1 {0 0 0 0}}

cleanupTests
