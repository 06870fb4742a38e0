#!/usr/bin/env tclsh
# Calibration controller through the stock OpenROAD flow, with its slacks, violations, area and power

namespace eval flow {
    variable here [file dirname [file normalize [info script]]]
}

# Report parsers

proc flow::number {name text} {
    if {![string is double -strict $text] || [regexp -nocase {inf|nan} $text]} {
        error "$name: '$text' is not a number"
    }
    return $text
}

# Lines 'name = value', each name once
proc flow::figures {text names} {
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} continue
        if {$name ni $names} continue
        if {[dict exists $found $name]} { error "$name printed twice" }
        dict set found $name [number $name $value]
    }
    foreach name $names {
        if {![dict exists $found $name]} { error "no value of $name" }
    }
    return $found
}

# report_worst_slack: max is setup, min is hold
proc flow::worst_slacks {text} {
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^worst slack (max|min) (\S+)$} [string trim $line] -> side value]} continue
        set key [dict get {max setup min hold} $side]
        if {[dict exists $found $key]} { error "worst $side slack printed twice" }
        dict set found $key [number "worst $side slack" $value]
    }
    foreach key {setup hold} {
        if {![dict exists $found $key]} { error "no worst $key slack" }
    }
    return $found
}

# Routing violations: the detailed router's last count, which its DRC report must repeat
proc flow::route_violations {log report} {
    set counts [regexp -all -inline {Number of violations = (\d+)\.} $log]
    if {![llength $counts]} { error "the detailed route log gives no violation count" }
    set last [lindex $counts end]
    set listed [regexp -all {(?n)^\s*violation type:} $report]
    if {!$listed && [string trim $report] ne ""} { error "the DRC report lists no violation it can be read for" }
    if {$listed != $last} {
        error "the detailed route log counts $last violations, its DRC report lists $listed"
    }
    return $last
}

# report_power: the total of the Total row, in mW
proc flow::total_power_mw {text} {
    set rows [regexp -all -inline {(?n)^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+[\d.]+%\s*$} $text]
    if {[llength $rows] != 5} { error "report_power has [expr {[llength $rows] / 5}] Total rows, not one" }
    lassign $rows -> internal switching leakage total
    foreach name {internal switching leakage total} {
        number "$name power" [set $name]
    }
    if {abs($internal + $switching + $leakage - $total) > 1e-3 * abs($total) + 1e-15} {
        error "report_power's total $total is not the sum of its parts"
    }
    return [expr {$total * 1e3}]
}

# Running

proc flow::read_text {path} {
    if {![file isfile $path]} { error "missing $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc flow::run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        set channel [open $log]
        set lines [lrange [split [read $channel] \n] end-30 end]
        close $channel
        puts stderr [join $lines \n]
        error "[lindex $args 0] failed, see $log"
    }
}

proc flow::measure {folder results kind liberty} {
    variable here
    set ::env(MEISA_ODB) [file join $results 6_final.odb]
    set ::env(MEISA_SPEF) [file join $results 6_final.spef]
    set ::env(MEISA_SDC) [file join $here constraint.sdc]
    set ::env(MEISA_LIBERTY) $liberty
    set ::env(MEISA_MEASURE) [lindex $kind 0]
    set log [file join $folder "measure_[join $kind _].log"]
    run $log openroad -no_init -no_splash -exit [file join $here measure.tcl]
    return [read_text $log]
}

proc flow::main {} {
    variable here
    set root [file dirname $here]
    if {![info exists ::env(FLOW_HOME)] || ![file isdirectory $::env(FLOW_HOME)]} {
        error "FLOW_HOME does not name the OpenROAD flow"
    }
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set folder [file join $root build flow]
    }

    # Fresh run folder, so that no earlier result is read
    foreach sub {logs objects reports results} {
        file delete -force [file join $folder $sub]
    }
    file mkdir $folder

    set stage ihp-sg13g2/meisa_ctrl/base
    set results [file join $folder results $stage]
    set reports [file join $folder reports $stage]
    set logs [file join $folder logs $stage]
    run [file join $folder flow.log] make -C $::env(FLOW_HOME) \
        DESIGN_CONFIG=[file join $here config.mk] WORK_HOME=$folder [file join $logs 6_report.log]

    set routing [route_violations [read_text [file join $logs 5_2_route.log]] \
        [read_text [file join $reports 5_route_drc.rpt]]]

    # One corner a session, as sign-off times them
    set platform [file join $::env(FLOW_HOME) platforms ihp-sg13g2 lib]
    set electrical {max_slew_violations max_capacitance_violations max_fanout_violations}
    set violations $routing
    foreach corner {slow fast} liberty {sg13g2_stdcell_slow_1p08V_125C.lib sg13g2_stdcell_fast_1p32V_m40C.lib} {
        set text [measure $folder $results [list timing $corner] [file join $platform $liberty]]
        set slacks($corner) [worst_slacks $text]
        set checks [figures $text [list {*}$electrical antenna_violations core_area_um2]]
        foreach name $electrical {
            incr violations [dict get $checks $name]
        }
        if {$corner eq "slow"} {
            incr violations [dict get $checks antenna_violations]
            set area [dict get $checks core_area_um2]
        }
    }

    set text [measure $folder $results power [file join $platform sg13g2_stdcell_typ_1p20V_25C.lib]]
    set power [total_power_mw $text]
    set activity [figures $text {clock_period_ns gate_clk_density gate_gclk_density}]
    set toggles [expr {2 / ([dict get $activity clock_period_ns] * 1e-9)}]
    if {abs([dict get $activity gate_clk_density] / $toggles - 1) > 1e-3 || [dict get $activity gate_gclk_density] != 0} {
        error "the power run does not hold the gate closed with its clock pin toggling at the clock: $activity"
    }

    puts "violations = $violations"
    foreach corner {slow fast} {
        puts "${corner}_setup_slack_ns = [dict get $slacks($corner) setup]"
        puts "${corner}_hold_slack_ns = [dict get $slacks($corner) hold]"
    }
    puts "core_area_um2 = [format %.1f $area]"
    puts "controller_mw = [format %.6f $power]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
