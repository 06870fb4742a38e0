package require tcltest 2.5
namespace import -force ::tcltest::*
source [file join $::project flow flow.tcl]

proc flow_case {name} {
    return [flow::read_text [file join $::project tests cases $name]]
}

# Worst slacks
test flow-slacks "max is setup and min is hold, signs kept, path slacks ignored" -body {
    flow::worst_slacks [flow_case flow_slacks.log]
} -result {setup 2.5000 hold -0.1234}

test flow-slacks-order "the other order and the other signs" -body {
    flow::worst_slacks [flow_case flow_slacks_swapped.log]
} -result {hold 0.0800 setup -1.2500}

test flow-slacks-missing "a session that stops before the hold slack fails" -body {
    flow::worst_slacks [flow_case flow_slacks_missing.log]
} -returnCodes error -result "no worst hold slack"

test flow-slacks-garbled "an infinite slack (no path) is no figure" -body {
    flow::worst_slacks [flow_case flow_slacks_garbled.log]
} -returnCodes error -match glob -result "*'INF' is not a number"

# Routing violations
test flow-route-clean "the last iteration's count, with an empty DRC report" -body {
    flow::route_violations [flow_case flow_route.log] [flow_case flow_route_drc_empty.rpt]
} -result 0

test flow-route-last "the last count is taken, not the first or the least" -body {
    flow::route_violations [flow_case flow_route_late.log] [flow_case flow_route_drc_two.rpt]
} -result 2

test flow-route-mismatch "a report that lists what the log does not count fails" -body {
    flow::route_violations [flow_case flow_route.log] [flow_case flow_route_drc_two.rpt]
} -returnCodes error -match glob -result "*counts 0 violations, its DRC report lists 2"

test flow-route-cut "a router that stopped before its count fails" -body {
    flow::route_violations [flow_case flow_route_cut.log] [flow_case flow_route_drc_empty.rpt]
} -returnCodes error -result "the detailed route log gives no violation count"

test flow-route-garbled "an unreadable DRC report fails" -body {
    flow::route_violations [flow_case flow_route.log] [flow_case flow_route_drc_garbled.rpt]
} -returnCodes error -match glob -result "the DRC report lists no violation*"

test flow-route-missing "a missing DRC report fails" -body {
    flow_case flow_route_none.rpt
} -returnCodes error -match glob -result "missing *flow_route_none.rpt"

# Electrical checks and area
test flow-checks "each count by its name" -body {
    flow::figures [flow_case flow_checks.log] \
        {max_slew_violations max_capacitance_violations max_fanout_violations antenna_violations core_area_um2}
} -result {max_slew_violations 0 max_capacitance_violations 3 max_fanout_violations 1 antenna_violations 2 core_area_um2 11583.1296}

test flow-checks-missing "a count that is not printed fails" -body {
    flow::figures [flow_case flow_checks_missing.log] {max_slew_violations max_capacitance_violations}
} -returnCodes error -result "no value of max_capacitance_violations"

test flow-checks-garbled "a count that is no number fails" -body {
    flow::figures [flow_case flow_checks_garbled.log] {max_fanout_violations}
} -returnCodes error -match glob -result "max_fanout_violations: 'nan' is not a number"

test flow-checks-twice "a count printed twice fails" -body {
    flow::figures "antenna_violations = 0\nantenna_violations = 2\n" {antenna_violations}
} -returnCodes error -result "antenna_violations printed twice"

# Power
test flow-power "the Total row's total, in mW" -body {
    format %.6f [flow::total_power_mw [flow_case flow_power.rpt]]
} -result 0.014138

test flow-power-no-total "a report without its Total row fails" -body {
    flow::total_power_mw [flow_case flow_power_no_total.rpt]
} -returnCodes error -result "report_power has 0 Total rows, not one"

test flow-power-unsummed "a total that is not the sum of its columns fails" -body {
    flow::total_power_mw [flow_case flow_power_unsummed.rpt]
} -returnCodes error -match glob -result "report_power's total * is not the sum of its parts"

cleanupTests
