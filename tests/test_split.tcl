package require tcltest 2.5
namespace import -force ::tcltest::*
source [file join $::project benches lib split.tcl]

proc case_text {} {
    set in [open [file join $::project tests cases cell_split.sp] r]
    set text [read $in]
    close $in
    return $text
}

# Nodes d g s b of the element named $name in $text
proc terminals {text name} {
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] $name]} {
            return [lrange $words 1 4]
        }
    }
    error "no element $name"
}

test split-gates "the gates move to the gate side, drains and sources stay" -body {
    set text [split::node [case_text] latch q latch_q]
    list [terminals $text xp2] [terminals $text xn2] [terminals $text xp1] [terminals $text xn1] [terminals $text xa]
} -result {{qn q_gate vdd vdd} {qn q_gate vss vss} {q qn vdd vdd} {q qn vss vss} {bl wl q vss}}

test split-source "the series source runs from the gate side to the drain side" -body {
    set text [split::node [case_text] latch q latch_q]
    regexp -inline -line {^vnoise_q .*$} $text
} -result {{vnoise_q q_gate q dc 0}}

test split-other-node "splitting qn moves only the gates that qn drives" -body {
    set text [split::node [case_text] latch qn latch_qn]
    list [terminals $text xp1] [terminals $text xn1] [terminals $text xp2] [terminals $text xn2]
} -result {{q qn_gate vdd vdd} {q qn_gate vss vss} {qn q vdd vdd} {qn Q vss vss}}

test split-order "gate lines ahead of the drain lines give the same split" -body {
    set lines [split [case_text] \n]
    set head [lsearch -regexp $lines {^\.SUBCKT}]
    set tail [lsearch -regexp $lines {^\.ENDS}]
    set body [lrange $lines [expr {$head + 1}] [expr {$tail - 1}]]
    set reversed [join [concat [lrange $lines 0 $head] [lrange $body 6 7] [lrange $body 0 5] [lrange $lines $tail end]] \n]
    set text [split::node $reversed latch q latch_q]
    list [terminals $text xp2] [terminals $text xn2] [terminals $text xp1] [terminals $text xn1]
} -result {{qn q_gate vdd vdd} {qn q_gate vss vss} {q qn vdd vdd} {q qn vss vss}}

test split-only-cell "only the named subcircuit is returned, renamed" -body {
    set text [split::node [case_text] latch q latch_q]
    list [regexp -all -inline -line -nocase {^\.(?:subckt|ends).*$} $text] [regexp {xn1 q a} $text]
} -result {{{.SUBCKT latch_q bl wl vdd vss} {.ends latch_q}} 0}

test split-continuation "a continued line keeps its parameters" -body {
    set text [split::node [case_text] latch qn latch_qn]
    regexp -inline -line {^xn1 .*$} $text
} -result {{xn1 q qn_gate vss vss sg13_lv_nmos w=0.72u l=0.13u}}

test split-missing-node "a node that no gate uses is an error" -body {
    split::node [case_text] latch vl latch_vl
} -returnCodes error -result "no gate in latch is on node vl"

test split-undriven-node "a node with gates but no drain is an error" -body {
    split::node [case_text] latch wl latch_wl
} -returnCodes error -result "no drain or source in latch is on node wl"

test split-missing-cell "a missing subcircuit is an error" -body {
    split::node [case_text] warh12t q warh12t_q
} -returnCodes error -result "no subcircuit warh12t in the netlist"

test split-unterminated "a subcircuit without .ends is an error" -body {
    split::node ".subckt latch q qn\nxp2 qn q vdd vdd sg13_lv_pmos\n" latch q latch_q
} -returnCodes error -result "subcircuit latch has no .ends"

cleanupTests
