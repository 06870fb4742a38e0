package require tcltest 2.5
namespace import -force ::tcltest::*
source [file join $::project benches logic.tcl]
source [file join $::project benches reset.tcl]

proc logic_case {name} {
    sim::read_file [file join $::project tests cases $name]
}

# Icarus runs in a folder of their own, as under signoff
proc with_run_folder {body} {
    set dir [file join $::project build tests logic]
    file mkdir $dir
    set saved [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
    set ::env(SIGNOFF_DIR) $dir
    set code [catch {uplevel 1 $body} result options]
    if {$saved eq ""} {
        unset ::env(SIGNOFF_DIR)
    } else {
        set ::env(SIGNOFF_DIR) $saved
    }
    return -options $options $result
}

# logic bench log

test logic-pass "a clean log gives its checks and no failure" -body {
    logic::failures [logic_case logic_pass.log]
} -result {112 0}

test logic-known-count "the log of the two-of-five majority gives its nine failures" -body {
    logic::failures [logic_case logic_nine_failures.log]
} -result {112 9}

test logic-missing "a log without the summary line fails" -body {
    logic::failures [logic_case logic_no_summary.log]
} -returnCodes error -result "no 'failures = N' line in the log"

test logic-garbled "a summary line cut after its equals sign fails" -body {
    logic::failures [logic_case logic_garbled.log]
} -returnCodes error -result "'failures =' holds no count"

test logic-mismatch "a count that disagrees with the FAIL lines fails" -body {
    logic::failures [logic_case logic_count_mismatch.log]
} -returnCodes error -result "the log counts 8 failures but prints 9 FAIL lines"

test logic-repeated "a summary printed twice fails" -body {
    logic::failures "checks = 4\nfailures = 0\nchecks = 4\nfailures = 0\n"
} -returnCodes error -result "'checks' is printed 2 times"

test logic-no-checks "a bench that ran no check fails" -body {
    logic::failures "checks = 0\nfailures = 0\n"
} -returnCodes error -result "the bench ran no checks"

test logic-negative "a negative count is no count" -body {
    logic::failures "checks = 5\nfailures = -1\n"
} -returnCodes error -result "'failures = -1' holds no count"

# reset test log

test reset-pass "a clean reset log gives its edges and no unknown" -body {
    reset::unknowns [logic_case logic_reset_pass.log]
} -result {153 0}

test reset-known-count "the reset log of a code register left unset gives its count" -body {
    reset::unknowns [logic_case logic_reset_unknown.log]
} -result {153 445}

test reset-missing "a reset log without the count fails" -body {
    reset::unknowns [logic_case logic_reset_no_summary.log]
} -returnCodes error -result "no 'unknown_outputs = N' line in the log"

test reset-no-edges "a reset test that judged no edge fails" -body {
    reset::unknowns [logic_case logic_reset_no_edges.log]
} -returnCodes error -result "the test judged no clock edge"

# Icarus runs

test icarus-summary "a small bench's failures are counted" -body {
    with_run_folder {
        logic::failures [icarus::run summary [list tests/cases/logic_summary_tb.sv]]
    }
} -result {3 1}

test icarus-compile "a source that does not compile fails" -body {
    with_run_folder {
        icarus::run syntax [list tests/cases/logic_syntax_error.sv]
    }
} -returnCodes error -match glob -result "iverilog failed on syntax:*syntax error*"

test icarus-missing "a missing source fails" -body {
    with_run_folder {
        icarus::run missing [list tests/cases/logic_no_such_bench.sv]
    }
} -returnCodes error -result "tests/cases/logic_no_such_bench.sv is missing"

test icarus-fatal "a fatal message voids a run that printed a clean summary" -body {
    with_run_folder {
        icarus::run fatal [list tests/cases/logic_fatal_tb.sv]
    }
} -returnCodes error -match glob -result "vvp failed in fatal: 'FATAL*parameter file missing*"

test icarus-no-folder "a run outside signoff fails" -body {
    set saved [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set code [catch {icarus::run summary [list tests/cases/logic_summary_tb.sv]} result]
    if {$saved ne ""} {
        set ::env(SIGNOFF_DIR) $saved
    }
    list $code $result
} -result {1 {SIGNOFF_DIR is not set: run this bench through signoff}}

cleanupTests
