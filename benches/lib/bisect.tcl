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
# count halvings after checking both ends. Returns a dict with the final lo and hi
# and the decision at each. A bracket whose two ends agree holds no flip and fails.
proc bisect::search {decide lo hi count} {
    if {![string is double -strict $lo] || ![string is double -strict $hi] || $lo >= $hi} {
        error "bad bracket '$lo' '$hi'"
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "bad count '$count'"
    }

    set at_lo [bisect::decision [{*}$decide $lo] $lo]
    set at_hi [bisect::decision [{*}$decide $hi] $hi]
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
    return [dict create lo $lo hi $hi at_lo $at_lo at_hi $at_hi]
}

proc bisect::middle {result} {
    expr {([dict get $result lo] + [dict get $result hi]) / 2.0}
}
