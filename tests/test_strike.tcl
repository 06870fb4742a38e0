package require tcltest 2.5
namespace import -force ::tcltest::*
source [file join $::project benches lib sim.tcl]

set strike_dir [file join $::project build tests strike]
file mkdir $strike_dir

# The strike into 1 ohm on each side: v(bottom) is the current, v(top) its negative
proc strike_run {name arguments} {
    set deck [file join $::strike_dir $name.sp]
    set out [open $deck w]
    puts $out "* strike $name"
    puts $out ".include [file join $::project benches lib strike.sp]"
    puts $out "xhit top bottom strike $arguments"
    puts $out "rtop top 0 1"
    puts $out "rbottom bottom 0 1"
    puts $out ".tran 0.1p 3n 0 0.5p"
    puts $out ".control"
    puts $out "run"
    puts $out "meas tran charge integ v(bottom) from=0 to=3n"
    puts $out "meas tran peak max v(bottom)"
    puts $out "meas tran top_min min v(top)"
    puts $out "meas tran before max v(bottom) from=0 to=0.999n"
    puts $out ".endc"
    puts $out ".end"
    close $out
    if {[catch {exec ngspice -b $deck 2>@1} log]} {
        error "ngspice failed on $name"
    }
    return $log
}

# Time of the peak, from the 'at=' of its measure
proc peak_time {log} {
    if {![regexp -line {^peak\s*=\s*\S+\s+at=\s*(\S+)} $log -> time]} {
        error "no peak time in the log"
    }
    return $time
}

# 50 fC, 10 ps and 100 ps: peak 0.387 mA, 25.6 ps after t0
test strike-charge "the pulse carries 50 fC within 2%" -body {
    set log [strike_run nominal "charge=50f t0=1n"]
    expr {abs([sim::value $log charge] - 50e-15) < 1e-15}
} -result 1

test strike-peak "the peak is 0.387 mA, 25.6 ps after t0" -body {
    set log [strike_run nominal "charge=50f t0=1n"]
    list [expr {abs([sim::value $log peak] - 0.387e-3) < 0.01e-3}] \
        [expr {abs([peak_time $log] - 1.0256e-9) < 1.5e-12}]
} -result {1 1}

test strike-direction "the current flows from the first terminal to the second" -body {
    set log [strike_run nominal "charge=50f t0=1n"]
    list [expr {[sim::value $log peak] > 0}] [expr {[sim::value $log top_min] < -0.38e-3}]
} -result {1 1}

test strike-start "nothing flows before t0" -body {
    set log [strike_run late "charge=100f t0=2n"]
    list [expr {abs([sim::value $log before]) < 1e-9}] \
        [expr {abs([peak_time $log] - 2.0256e-9) < 1.5e-12}] \
        [expr {abs([sim::value $log charge] - 100e-15) < 2e-15}]
} -result {1 1 1}

test strike-no-charge "a strike without its charge stops ngspice" -body {
    strike_run no_charge "t0=1n"
} -returnCodes error -result "ngspice failed on no_charge"

test strike-no-time "a strike without its time stops ngspice" -body {
    strike_run no_time "charge=50f"
} -returnCodes error -result "ngspice failed on no_time"

cleanupTests
