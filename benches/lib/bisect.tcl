# Bisection of a threshold between two decisions

namespace eval bisect {}

# A decision must be exactly 0 or 1; anything else means the simulation answered garbage
proc bisect::decision {answer x} {
    set answer [string trim $answer]
    if {$answer ne "0" && $answer ne "1"} {
        error "no decision at $x: '$answer'"
    }
    return $answer
}

# Narrow [lo, hi] around the point where 'decide x' changes its answer, in exactly
# count halvings. Both ends are simulated first, unless 'ends' gives the decisions
# expected there; then an end that the bracket never left is simulated at the close
# to confirm it. Returns a dict with the final lo and hi and the decision at each.
# A bracket whose two ends agree holds no flip and fails.
proc bisect::search {decide lo hi count {ends ""}} {
    if {![string is double -strict $lo] || ![string is double -strict $hi] || $lo >= $hi} {
        error "bad bracket '$lo' '$hi'"
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "bad count '$count'"
    }
    set first_lo $lo
    set first_hi $hi
    if {$ends eq ""} {
        set at_lo [bisect::decision [{*}$decide $lo] $lo]
        set at_hi [bisect::decision [{*}$decide $hi] $hi]
    } else {
        if {[llength $ends] != 2 || [lsort -unique $ends] ne {0 1}} {
            error "bad expected ends '$ends'"
        }
        lassign $ends at_lo at_hi
    }
    if {$at_lo == $at_hi} {
        error "no flip between $lo and $hi: both give $at_lo"
    }

    for {set step 0} {$step < $count} {incr step} {
        set mid [expr {($lo + $hi) / 2.0}]
        if {[bisect::decision [{*}$decide $mid] $mid] == $at_lo} {
            set lo $mid
        } else {
            set hi $mid
        }
    }

    if {$ends ne ""} {
        if {$lo == $first_lo && [bisect::decision [{*}$decide $lo] $lo] != $at_lo} {
            error "no flip between $first_lo and $first_hi: both give [expr {1 - $at_lo}]"
        }
        if {$hi == $first_hi && [bisect::decision [{*}$decide $hi] $hi] != $at_hi} {
            error "no flip between $first_lo and $first_hi: both give [expr {1 - $at_hi}]"
        }
    }
    return [dict create lo $lo hi $hi at_lo $at_lo at_hi $at_hi]
}

proc bisect::middle {result} {
    expr {([dict get $result lo] + [dict get $result hi]) / 2.0}
}

# The decision in a result dict, checked as bisect::decision checks a bare answer
proc bisect::decided {result x} {
    if {[catch {dict get $result decision} answer]} {
        error "no decision at $x: '$result'"
    }
    bisect::decision $answer $x
}

# A finite decimal number; Tcl's own check lets nan and inf through
proc bisect::number {value} {
    regexp -- {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

# Where the decision changes between two decisions of opposite sides, from the time
# each took to resolve. Near its threshold a latch's difference grows as exp(t / tau)
# from a start that is proportional to the distance from the threshold, so the
# distance falls as exp(-late / tau).
proc bisect::interpolate {lo lo_late hi hi_late tau} {
    foreach value [list $lo $lo_late $hi $hi_late $tau] {
        if {![bisect::number $value]} {
            error "no number to interpolate: '$value'"
        }
    }
    if {$tau <= 0} {
        error "time constant $tau is not positive"
    }
    set exponent [expr {max(-50.0, min(50.0, ($lo_late - $hi_late) / $tau))}]
    expr {$lo + ($hi - $lo) / (1.0 + exp($exponent))}
}

# The next point to try in [lo, hi] toward a final bracket of the given width.
# Without an estimate of the threshold this is the middle. An estimate comes with
# its spread (see bisect::estimate). One that lies, spread included, within a
# width of an end is closed from that end at once. Otherwise the point lies half a
# width below the estimate, so that the decision there lands next to the threshold
# and the next one can close, and at least a quarter width inside the bracket.
proc bisect::next {lo hi width estimate} {
    set middle [expr {($lo + $hi) / 2.0}]
    if {$estimate eq ""} {
        return $middle
    }
    lassign $estimate value spread
    if {$value < $lo - $width || $value > $hi + $width} {
        return $middle
    }
    set value [expr {max($lo, min($hi, $value))}]
    if {$value - $lo + 2.0 * $spread <= $width} {
        return [expr {$lo + $width}]
    }
    if {$hi - $value + 2.0 * $spread <= $width} {
        return [expr {$hi - $width}]
    }
    expr {max($lo + $width / 4.0, min($hi - $width / 4.0, $value - $width / 2.0))}
}

# Where the decision changes beyond two decisions on the same side, from the time
# each took to resolve: the nearer one resolves later, and the distances keep the
# ratio exp(-(near_late - far_late) / tau). "" when the times do not say so.
proc bisect::extrapolate {far far_late near near_late tau} {
    foreach value [list $far $far_late $near $near_late $tau] {
        if {![bisect::number $value]} {
            error "no number to extrapolate: '$value'"
        }
    }
    if {$tau <= 0} {
        error "time constant $tau is not positive"
    }
    if {$near_late <= $far_late || $near == $far} {
        return ""
    }
    set ratio [expr {exp(-($near_late - $far_late) / $tau)}]
    expr {$near + ($near - $far) * $ratio / (1.0 - $ratio)}
}

proc bisect::timed {result} {
    expr {$result ne "" && [dict exists $result late] && [dict get $result late] ne ""}
}

# Estimate of the threshold in [lo, hi] from the decisions so far, as the estimate
# and its spread, or "" where they do not tell. 'points' alternates x and result,
# and may hold results that only guide (they never move lo or hi). On each side the
# timed decision nearest the bracket counts: one on each side interpolate, two on
# one side extrapolate, and one alone gives an estimate through 'reach', a command
# that turns a result into a distance. The spread is a twentieth of the distance
# from the estimate to the nearest decision used, the scatter of resolve times
# about the exponential.
proc bisect::estimate {points at_lo lo hi reach} {
    set below {}
    set above {}
    foreach {x result} $points {
        if {![bisect::timed $result]} {
            continue
        }
        if {[dict get $result decision] == $at_lo} {
            if {$x < $hi} {
                lappend below [list $x $result]
            }
        } elseif {$x > $lo} {
            lappend above [list $x $result]
        }
    }
    set below [lsort -real -decreasing -index 0 $below]
    set above [lsort -real -increasing -index 0 $above]
    if {[llength $below] && [llength $above]} {
        lassign [lindex $below 0] low low_result
        lassign [lindex $above 0] high high_result
        set tau [expr {([dict get $low_result tau] + [dict get $high_result tau]) / 2.0}]
        set value [bisect::interpolate $low [dict get $low_result late] $high [dict get $high_result late] $tau]
        return [list $value [expr {0.05 * min($value - $low, $high - $value)}]]
    }
    foreach side [list $below $above] {
        if {[llength $side] >= 2} {
            lassign [lindex $side 0] near near_result
            lassign [lindex $side 1] far far_result
            set tau [expr {([dict get $near_result tau] + [dict get $far_result tau]) / 2.0}]
            set value [bisect::extrapolate $far [dict get $far_result late] $near [dict get $near_result late] $tau]
            if {$value ne ""} {
                return [list $value [expr {0.05 * abs($value - $near)}]]
            }
        }
    }
    if {$reach ne ""} {
        foreach side [list $below $above] sign {1 -1} {
            if {[llength $side]} {
                lassign [lindex $side 0] near near_result
                set distance [{*}$reach $near_result]
                if {$distance ne ""} {
                    return [list [expr {$near + $sign * $distance}] [expr {0.05 * $distance}]]
                }
            }
        }
    }
    return ""
}

# Narrow [lo, hi] around the point where the decision changes until the bracket is
# at most width wide. 'decide x' returns a dict with the decision (0 or 1) and, where
# they could be measured, 'late' and 'tau', the time the decision took to resolve and
# its growth time constant. Both ends are simulated first, unless 'ends' gives the
# decisions expected there; then an end that the bracket never left is simulated at
# the close to confirm it. 'first' is the point to try when nothing yet estimates
# the threshold, 'reach' estimates a distance from one result and 'hints' holds
# points and results that guide the estimate (see bisect::estimate). A bracket that
# fails to halve in three decisions is halved, so the search ends within about four
# decisions a halving. Returns a dict with the final lo and hi, the decision at each
# and the count of decisions.
proc bisect::close_in {decide lo hi width {ends ""} {first ""} {reach ""} {hints ""}} {
    if {![string is double -strict $lo] || ![string is double -strict $hi] || $lo >= $hi} {
        error "bad bracket '$lo' '$hi'"
    }
    if {![string is double -strict $width] || $width <= 0} {
        error "bad width '$width'"
    }
    if {[llength $hints] % 2} {
        error "hints '$hints' are not pairs of point and result"
    }
    set first_lo $lo
    set first_hi $hi
    set points $hints
    set count 0

    # ends
    if {$ends eq ""} {
        foreach x [list $lo $hi] {
            set result [{*}$decide $x]
            lappend decisions [bisect::decided $result $x]
            lappend points $x $result
            incr count
        }
        lassign $decisions at_lo at_hi
    } else {
        if {[llength $ends] != 2 || [lsort -unique $ends] ne {0 1}} {
            error "bad expected ends '$ends'"
        }
        lassign $ends at_lo at_hi
    }
    if {$at_lo == $at_hi} {
        error "no flip between $lo and $hi: both give $at_lo"
    }

    # narrowing
    set widths [list [expr {$hi - $lo}]]
    set limit [expr {$count + 4 * int(ceil(log(($hi - $lo) / $width) / log(2))) + 4}]
    while {$hi - $lo > $width * (1.0 + 1e-9)} {
        if {$count >= $limit} {
            error "no bracket of $width after $count decisions"
        }
        set estimate [bisect::estimate $points $at_lo $lo $hi $reach]
        if {[llength $widths] > 3 && [lindex $widths end] > 0.5 * [lindex $widths end-3]} {
            set x [expr {($lo + $hi) / 2.0}]
        } elseif {$estimate eq "" && $first ne "" && $first > $lo && $first < $hi && [llength $widths] == 1} {
            set x $first
        } else {
            set x [bisect::next $lo $hi $width $estimate]
        }
        set result [{*}$decide $x]
        incr count
        lappend points $x $result
        if {[bisect::decided $result $x] == $at_lo} {
            set lo $x
        } else {
            set hi $x
        }
        lappend widths [expr {$hi - $lo}]
    }

    # ends never left
    foreach end {lo hi} first_end [list $first_lo $first_hi] expected [list $at_lo $at_hi] {
        if {[set $end] == $first_end && $ends ne ""} {
            incr count
            if {[bisect::decided [{*}$decide $first_end] $first_end] != $expected} {
                error "no flip between $first_lo and $first_hi: both give [expr {1 - $expected}]"
            }
        }
    }
    return [dict create lo $lo hi $hi at_lo $at_lo at_hi $at_hi count $count]
}

# One ngspice process in pipe mode, kept open for a whole search

namespace eval session {
    variable count 0
}

# Starts ngspice on a deck and returns the session's channel
proc session::open {deck {dir ""}} {
    if {![file exists $deck]} {
        error "no deck at $deck"
    }
    set here [pwd]
    if {$dir ne ""} {
        cd $dir
    }
    set failed [catch {::open |[list ngspice -p $deck 2>@1] r+} channel]
    cd $here
    if {$failed} {
        error "ngspice did not start: $channel"
    }
    fconfigure $channel -buffering line -translation lf
    return $channel
}

# Sends control commands and returns what ngspice printed for them. An error line,
# a failed measure, a time-step failure or the end of the process is an error.
proc session::send {channel commands} {
    variable count
    set marker "@@done[incr count]"
    foreach command $commands {
        puts $channel $command
    }
    puts $channel "echo $marker"
    set text ""
    while {[gets $channel line] >= 0} {
        if {$line eq $marker} {
            session::check $text
            return $text
        }
        append text $line \n
    }
    error "ngspice ended early:\n[string range $text end-2000 end]"
}

proc session::check {text} {
    foreach pattern {{(?m)^\s*(Error|ERROR|Fatal)\y.*$} {(?i)timestep too small} {simulation\(s\) aborted} {(?m)^.*failed!$}} {
        if {[regexp -- $pattern $text match]} {
            error "ngspice failed: '[string trim $match]'"
        }
    }
}

proc session::close {channel} {
    puts $channel quit
    while {[gets $channel line] >= 0} {}
    fconfigure $channel -blocking 1
    if {[catch {::close $channel} message]} {
        error "ngspice exited with an error: $message"
    }
}
