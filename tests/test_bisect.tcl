package require tcltest 2.5
namespace import -force ::tcltest::*
source [file join $::project benches lib sim.tcl]
source [file join $::project benches lib bisect.tcl]

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) < $tolerance}
}

# Decision stand-ins
proc above {threshold x} {
    incr ::calls
    expr {$x >= $threshold ? 1 : 0}
}
proc below {threshold x} {
    incr ::calls
    expr {$x < $threshold ? 1 : 0}
}
proc always {answer x} {
    return $answer
}
proc garbled_near {threshold x} {
    if {abs($x - $threshold) < 0.01} {
        return "1.2e+00"
    }
    expr {$x >= $threshold ? 1 : 0}
}

test bisect-rising "a rising decision is found to the count's resolution" -body {
    set result [bisect::search {above 0.0123} -0.05 0.05 20]
    expr {abs([bisect::middle $result] - 0.0123) < 1e-6}
} -result 1

test bisect-falling "a falling decision is found, with its sign kept" -body {
    set result [bisect::search {below -0.0071} -0.05 0.05 20]
    list [expr {abs([bisect::middle $result] + 0.0071) < 1e-6}] [dict get $result at_lo] [dict get $result at_hi]
} -result {1 1 0}

test bisect-bracket "the final bracket holds the threshold and has the expected width" -body {
    set result [bisect::search {above 0.02} -0.04 0.04 8]
    set lo [dict get $result lo]
    set hi [dict get $result hi]
    list [expr {$lo < 0.02 && 0.02 <= $hi}] [expr {abs(($hi - $lo) - 0.08 / 256) < 1e-12}]
} -result {1 1}

test bisect-count "both ends and then exactly count points are simulated" -body {
    set ::calls 0
    bisect::search {above 0.001} -1 1 7
    set ::calls
} -result 9

test bisect-no-flip "a bracket that holds no flip fails" -body {
    bisect::search {always 1} -0.05 0.05 10
} -returnCodes error -match glob -result "no flip between*"

test bisect-outside "a threshold outside the bracket fails" -body {
    bisect::search {above 0.2} -0.05 0.05 10
} -returnCodes error -match glob -result "no flip between*"

test bisect-garbled "a decision that is not 0 or 1 fails" -body {
    bisect::search {always unresolved} -0.05 0.05 10
} -returnCodes error -match glob -result "no decision at*"

test bisect-garbled-late "a garbled answer in the middle of a search fails" -body {
    bisect::search {garbled_near 0.003} -0.05 0.05 10
} -returnCodes error -match glob -result "no decision at*"

test bisect-empty "an empty answer fails" -body {
    bisect::search {always ""} -0.05 0.05 10
} -returnCodes error -match glob -result "no decision at*"

test bisect-bad-bracket "a reversed bracket fails" -body {
    bisect::search {above 0} 0.05 -0.05 10
} -returnCodes error -match glob -result "bad bracket*"

test bisect-ends-count "with known ends only the halvings are simulated" -body {
    set ::calls 0
    set result [bisect::search {above 0.013} -0.05 0.05 7 {0 1}]
    list $::calls [expr {abs([bisect::middle $result] - 0.013) < 0.1 / 128}]
} -result {7 1}

test bisect-ends-falling "known ends of a falling decision keep their sign" -body {
    set result [bisect::search {below -0.021} -0.05 0.05 10 {1 0}]
    list [expr {abs([bisect::middle $result] + 0.021) < 1e-4}] [dict get $result at_lo] [dict get $result at_hi]
} -result {1 1 0}

test bisect-ends-outside-high "a threshold above a bracket with known ends fails after one check" -body {
    set ::calls 0
    list [catch {bisect::search {above 0.2} -0.05 0.05 6 {0 1}} message] [string match "no flip between*" $message] $::calls
} -result {1 1 7}

test bisect-ends-outside-low "a threshold below a bracket with known ends fails after one check" -body {
    set ::calls 0
    list [catch {bisect::search {above -0.2} -0.05 0.05 6 {0 1}} message] [string match "no flip between*" $message] $::calls
} -result {1 1 7}

test bisect-ends-swapped "known ends given in the wrong order fail" -body {
    bisect::search {above 0.013} -0.05 0.05 6 {1 0}
} -returnCodes error -match glob -result "no flip between*"

test bisect-ends-bad "known ends that are not one 0 and one 1 fail" -body {
    bisect::search {above 0.013} -0.05 0.05 6 {1 1}
} -returnCodes error -match glob -result "bad expected ends*"

# Decision stand-ins that also give resolve times: the latch reaches its level at
# 2.1 ns for 1 unit from the threshold, tau earlier for every factor e further
proc timed_above {threshold x} {
    incr ::calls
    set distance [expr {max(abs($x - $threshold), 1e-9)}]
    dict create decision [expr {$x >= $threshold ? 1 : 0}] late [expr {2.1e-9 - 1e-10 * log($distance)}] tau 1e-10
}
proc timed_below {threshold x} {
    dict set result decision [expr {1 - [dict get [timed_above $threshold $x] decision]}]
    dict merge [timed_above $threshold $x] $result
}
# Resolve times that point the wrong way: the farther a decision, the later it resolves
proc misleading {threshold x} {
    incr ::calls
    dict create decision [expr {$x >= $threshold ? 1 : 0}] late [expr {2.1e-9 + 1e-10 * abs($x - $threshold)}] tau 1e-10
}
proc untimed {threshold x} {
    incr ::calls
    dict create decision [expr {$x >= $threshold ? 1 : 0}] late "" tau ""
}
proc reach_unit {result} {
    expr {exp(-([dict get $result late] - 2.1e-9) / [dict get $result tau])}
}

# interpolation and extrapolation from resolve times

test interpolate-known "distances 1 and 3 from the threshold place it a quarter of the way" -body {
    set late_near [expr {2.1e-9 - 1e-10 * log(1.0)}]
    set late_far [expr {2.1e-9 - 1e-10 * log(3.0)}]
    list [near [bisect::interpolate 0.0 $late_near 4.0 $late_far 1e-10] 1.0] [near [bisect::interpolate 0.0 $late_far 4.0 $late_near 1e-10] 3.0]
} -result {1 1}

test interpolate-equal "equal resolve times give the middle" -body {
    bisect::interpolate -2.0 2e-9 6.0 2e-9 1e-10
} -result 2.0

test interpolate-garbled "a resolve time that is no number fails" -body {
    bisect::interpolate 0.0 nan 1.0 2e-9 1e-10
} -returnCodes error -match glob -result "no number to interpolate*"

test interpolate-tau "a time constant that is not positive fails" -body {
    bisect::interpolate 0.0 2e-9 1.0 2e-9 -1e-10
} -returnCodes error -match glob -result "time constant*not positive*"

test extrapolate-below "two decisions below the threshold, 3 and 1 away, place it" -body {
    set far_late [expr {2.1e-9 - 1e-10 * log(3.0)}]
    set near_late [expr {2.1e-9 - 1e-10 * log(1.0)}]
    near [bisect::extrapolate -1.0 $far_late 1.0 $near_late 1e-10] 2.0
} -result 1

test extrapolate-above "two decisions above the threshold, 3 and 1 away, place it" -body {
    set far_late [expr {2.1e-9 - 1e-10 * log(3.0)}]
    set near_late [expr {2.1e-9 - 1e-10 * log(1.0)}]
    near [bisect::extrapolate 5.0 $far_late 3.0 $near_late 1e-10] 2.0
} -result 1

test extrapolate-wrong-way "a nearer decision that resolved sooner gives no estimate" -body {
    bisect::extrapolate -1.0 2.2e-9 1.0 2.1e-9 1e-10
} -result ""

# next point and estimate

test next-middle "without an estimate the next point is the middle" -body {
    bisect::next 0.0 1.0 0.05 ""
} -result 0.5

test next-pair "an estimate in the middle is approached from half a width below" -body {
    near [bisect::next 0.0 1.0 0.1 {0.6 0.001}] 0.55
} -result 1

test next-close-low "an estimate within a width of the lower end closes from it" -body {
    near [bisect::next 0.0 1.0 0.1 {0.07 0.01}] 0.1
} -result 1

test next-close-high "an estimate within a width of the upper end closes from it" -body {
    near [bisect::next 0.0 1.0 0.1 {0.93 0.01}] 0.9
} -result 1

test next-spread "a wide spread keeps a near estimate from closing at once, a quarter width inside" -body {
    list [near [bisect::next 0.0 1.0 0.1 {0.09 0.02}] 0.04] [near [bisect::next 0.0 1.0 0.1 {0.07 0.02}] 0.025]
} -result {1 1}

test next-outside "an estimate far outside the bracket gives the middle" -body {
    bisect::next 0.0 1.0 0.1 {5.0 0.01}
} -result 0.5

test estimate-sides "one timed decision on each side interpolates, the nearer ones counting" -body {
    set points [list -3.0 [timed_above 0.5 -3.0] -1.0 [timed_above 0.5 -1.0] 2.5 [timed_above 0.5 2.5]]
    near [lindex [bisect::estimate $points 0 -1.0 2.5 ""] 0] 0.5
} -result 1

test estimate-one-side "two timed decisions on one side extrapolate" -body {
    set points [list -3.0 [timed_above 0.5 -3.0] -1.0 [timed_above 0.5 -1.0]]
    near [lindex [bisect::estimate $points 0 -1.0 4.0 ""] 0] 0.5
} -result 1

test estimate-reach "one timed decision and a reach give an estimate" -body {
    set points [list 2.0 [timed_above 0.5 2.0]]
    list [bisect::estimate $points 0 -4.0 2.0 ""] [near [lindex [bisect::estimate $points 0 -4.0 2.0 reach_unit] 0] 0.5]
} -result {{} 1}

test estimate-untimed "decisions without resolve times give no estimate" -body {
    bisect::estimate [list -1.0 [untimed 0.5 -1.0] 2.0 [untimed 0.5 2.0]] 0 -1.0 2.0 reach_unit
} -result ""

# search with resolve times

test close-rising "a rising threshold is closed to the width in a few decisions" -body {
    set ::calls 0
    set result [bisect::close_in {timed_above 0.0123} -0.05 0.05 0.001]
    set lo [dict get $result lo]
    set hi [dict get $result hi]
    list [expr {$lo < 0.0123 && 0.0123 <= $hi}] [expr {$hi - $lo <= 0.001 * (1 + 1e-9)}] [expr {$::calls <= 6}] [expr {[dict get $result count] == $::calls}]
} -result {1 1 1 1}

test close-falling "a falling threshold keeps its sign" -body {
    set result [bisect::close_in {timed_below -0.0071} -0.05 0.05 0.001]
    list [expr {[dict get $result lo] < -0.0071 && -0.0071 <= [dict get $result hi]}] [dict get $result at_lo] [dict get $result at_hi]
} -result {1 1 0}

test close-known-ends "known ends and a first point take three decisions here" -body {
    set ::calls 0
    set result [bisect::close_in {timed_above -1.37} -4.0 0.0 0.05 {0 1} -1.0]
    list [expr {[dict get $result lo] < -1.37 && -1.37 <= [dict get $result hi]}] [expr {$::calls <= 4}]
} -result {1 1}

test close-hint "a hint near the threshold and a reach close it in two decisions" -body {
    set ::calls 0
    set hints [list 0.0 [timed_above 0.31 0.0]]
    set ::calls 0
    set result [bisect::close_in {timed_above 0.31} -4.0 4.0 0.05 {0 1} "" reach_unit $hints]
    list [expr {[dict get $result lo] < 0.31 && 0.31 <= [dict get $result hi]}] $::calls
} -result {1 2}

test close-hint-proves-nothing "a hint never becomes an end of the final bracket" -body {
    set hints [list 0.3 [dict create decision 1 late 2.5e-9 tau 1e-10]]
    set result [bisect::close_in {timed_above 0.31} 0.0 1.0 0.05 {0 1} "" "" $hints]
    list [expr {[dict get $result hi] != 0.3}] [expr {[dict get $result lo] < 0.31 && 0.31 <= [dict get $result hi]}]
} -result {1 1}

test close-untimed-count "decisions without resolve times take the halvings of plain bisection" -body {
    set ::calls 0
    set result [bisect::close_in {untimed 0.013} -0.05 0.05 [expr {0.1 / 128}] {0 1}]
    list [expr {[dict get $result lo] < 0.013 && 0.013 <= [dict get $result hi]}] $::calls
} -result {1 7}

test close-misleading "resolve times that point the wrong way still end, by halving" -body {
    set ::calls 0
    set result [bisect::close_in {misleading 0.0371} -1.0 1.0 0.001 {0 1}]
    list [expr {[dict get $result lo] < 0.0371 && 0.0371 <= [dict get $result hi]}] [expr {$::calls <= 4 * 11 + 4}]
} -result {1 1}

test close-outside "a threshold outside a bracket with known ends fails" -body {
    bisect::close_in {timed_above 2.0} -1.0 1.0 0.01 {0 1}
} -returnCodes error -match glob -result "no flip between*"

test close-no-flip "simulated ends that agree fail" -body {
    bisect::close_in {timed_above 2.0} -1.0 1.0 0.01
} -returnCodes error -match glob -result "no flip between*"

test close-garbled "a result without a decision fails" -body {
    bisect::close_in {always "late 2e-9"} -1.0 1.0 0.01 {0 1}
} -returnCodes error -match glob -result "no decision at*"

test close-garbled-decision "a decision that is not 0 or 1 fails" -body {
    bisect::close_in {always "decision 0.5 late 2e-9 tau 1e-10"} -1.0 1.0 0.01 {0 1}
} -returnCodes error -match glob -result "no decision at*"

test close-bad-width "a width that is not positive fails" -body {
    bisect::close_in {timed_above 0.0} -1.0 1.0 0 {0 1}
} -returnCodes error -match glob -result "bad width*"

test close-bad-hints "hints that are not pairs fail" -body {
    bisect::close_in {timed_above 0.0} -1.0 1.0 0.01 {0 1} "" "" {0.5}
} -returnCodes error -match glob -result "hints*not pairs*"

# ngspice session, with a stand-in that speaks the pipe protocol
proc fake_session {} {
    set channel [open |[list [info nameofexecutable] [file join $::project tests cases sense_fake_ngspice.tcl] 2>@1] r+]
    fconfigure $channel -buffering line
    return $channel
}

test session-send "the text of each batch of commands comes back, and values parse" -body {
    set channel [fake_session]
    set first [session::send $channel {"value split_v 1.5e-3"}]
    set second [session::send $channel {"value out_v -0.8"}]
    session::close $channel
    list [sim::value $first split_v] [sim::value $second out_v] [string match "*split_v*" $second]
} -result {1.5e-3 -0.8 0}

test session-error "an error line fails the batch" -body {
    set channel [fake_session]
    catch {session::send $channel {"value split_v 1.5e-3" "fail"}} message
    session::close $channel
    set message
} -match glob -result "ngspice failed: 'Error: measure*"

test session-timestep "a time-step failure fails the batch" -body {
    set channel [fake_session]
    catch {session::send $channel {"toosmall"}} message
    session::close $channel
    set message
} -match glob -result "ngspice failed: '*Timestep too small*"

test session-ended "a process that ends before answering fails" -body {
    set channel [fake_session]
    catch {session::send $channel {"die"}} message
    catch {close $channel}
    set message
} -match glob -result "ngspice ended early*"

test session-check-clean "warnings and notes are no failure" -body {
    session::check "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nsplit_v = 1e-3\n"
} -result ""

test session-no-deck "a missing deck fails before ngspice starts" -body {
    session::open [file join $::project tests cases no_such_deck.sp]
} -returnCodes error -match glob -result "no deck at*"

cleanupTests
