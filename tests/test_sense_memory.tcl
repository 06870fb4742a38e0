package require tcltest 2.5
namespace import -force ::tcltest::*
source [file join $::project benches sense_memory.tcl]

proc case_text {name} {
    sim::read_file [file join $::project tests cases $name]
}

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) < $tolerance}
}

# figures

test memory-figures "memory in steps is the threshold shift over the step" -body {
    set figures [memory::figures 0.71 0.35 1.8]
    list [near [dict get $figures memory_steps] 0.2] [dict get $figures threshold_after_bl_mv] [dict get $figures step_mv]
} -result {1 0.71 1.8}

test memory-figures-order "a shift of either sign gives the same figure" -body {
    list [near [dict get [memory::figures -0.3 0.9 2.4] memory_steps] 0.5] [near [dict get [memory::figures 0.9 -0.3 2.4] memory_steps] 0.5]
} -result {1 1}

test memory-figures-step "a step that is not positive fails" -body {
    memory::figures 0.4 0.5 -1.3
} -returnCodes error -match glob -result "step -1.3 mV is not positive*"

test memory-figures-garbled "a threshold that is no number fails" -body {
    memory::figures 0.4 inf 1.3
} -returnCodes error -match glob -result "value 'inf' is no number*"

# reading a trial from the log

test memory-decisions "the second decision is read from the latch nodes" -body {
    memory::decisions [case_text sense_memory_trial.log] 1
} -result 0

test memory-decisions-forced "a forced decision that went the other way fails" -body {
    memory::decisions [case_text sense_memory_trial.log] 0
} -returnCodes error -match glob -result "the forced decision went to bl*"

test memory-decisions-missing "a failed measure of the second decision fails" -body {
    memory::decisions [case_text sense_memory_missing.log] 1
} -returnCodes error -match glob -result "no value of out_v*"

# Stand-in for the two-cycle simulation: the split is 0.05 of the setting, and
# the threshold in mV depends on the code and on the forced side
proc fake_trial {thresholds code forced_bl split} {
    incr ::fake_calls
    set measured [expr {0.05 * $split}]
    dict set memory::measured $split $measured
    expr {1000.0 * $measured >= [dict get $thresholds $code,$forced_bl]}
}

proc with_fake {thresholds body} {
    rename memory::trial real_trial
    proc memory::trial {code forced_bl split} "fake_trial [list $thresholds] \$code \$forced_bl \$split"
    set memory::gain ""
    set ::fake_calls 0
    catch {uplevel 1 $body} result options
    rename memory::trial {}
    rename real_trial memory::trial
    return -options $options $result
}

test memory-thresholds "known thresholds after each side come back within the resolution" -body {
    with_fake {16,1 0.62 16,0 1.04 15,1 -0.95} {
        set after_bl [memory::threshold 16 1]
        set after_blb [memory::threshold 16 0 [list [expr {$after_bl - 1.5}] [expr {$after_bl + 1.5}]]]
        set at15 [memory::threshold 15 1 [list [expr {$after_bl - 4.0}] [expr {$after_bl - 0.3}]] 5]
        set figures [memory::figures $after_bl $after_blb [expr {$after_bl - $at15}]]
        list [near $after_bl 0.62 0.07] [near $after_blb 1.04 0.05] [near [dict get $figures step_mv] 1.57 0.15] [near [dict get $figures memory_steps] 0.267 0.06]
    }
} -result {1 1 1 1}

test memory-thresholds-count "the first threshold takes its halvings, the later ones theirs" -body {
    with_fake {16,1 0.62 16,0 0.70} {
        memory::threshold 16 1
        set first $::fake_calls
        memory::threshold 16 0 {-0.9 2.1}
        list $first [expr {$::fake_calls - $first}]
    }
} -result {7 6}

test memory-thresholds-fallback "a threshold outside the narrow bracket is found by the wide search" -body {
    with_fake {16,1 0.62 16,0 4.40} {
        memory::threshold 16 1
        near [memory::threshold 16 0 {-0.9 2.1}] 4.40 0.1
    }
} -result 1

cleanupTests
