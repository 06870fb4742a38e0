# Calibration yield: many columns calibrated by the controller RTL on the real-number model

namespace eval yield {
    variable project [file dirname [file dirname [file normalize [info script]]]]
    variable controller {rtl/meisa_clock_gate.sv rtl/meisa_column_search.sv rtl/meisa_ctrl.sv}

    # Untrimmed offset spread and trim step of the extracted slice, from the
    # offset bench at ss and ff (20 samples each)
    variable corners {
        ss {mean 1.09 sigma 3.31 step 1.45}
        ff {mean -0.81 sigma 4.16 step 3.85}
    }
    variable columns 2000
    variable seed 20261224
}

# Normal draws from Tcl's seeded generator (Box-Muller)
proc yield::normal {count mean sigma} {
    set values {}
    while {[llength $values] < $count} {
        set u [expr {1.0 - rand()}]
        set v [expr {rand()}]
        set radius [expr {sqrt(-2.0 * log($u))}]
        lappend values [expr {$mean + $sigma * $radius * cos(2.0 * acos(-1) * $v)}]
        lappend values [expr {$mean + $sigma * $radius * sin(2.0 * acos(-1) * $v)}]
    }
    lrange $values 0 [expr {$count - 1}]
}

# Largest residual, in mV and in steps, and the share of codes at 0 or 31, from
# the bench's lines; every column must be there once
proc yield::summary {text count step} {
    set largest 0.0
    set ends 0
    set seen [dict create]
    foreach {line column code residual} [regexp -all -inline -line {^column (\d+) code (\d+) residual_mv (\S+)$} $text] {
        if {![string is double -strict $residual] || $code < 0 || $code > 31} {
            error "garbled result: $line"
        }
        if {[dict exists $seen $column]} {
            error "column $column reported twice"
        }
        dict set seen $column 1
        set largest [expr {max($largest, abs($residual))}]
        if {$code == 0 || $code == 31} {
            incr ends
        }
    }
    if {[dict size $seen] != $count} {
        error "[dict size $seen] of $count columns reported"
    }
    dict create largest_residual_mv $largest largest_residual_steps [expr {$largest / $step}] \
        end_code_pct [expr {100.0 * $ends / $count}]
}

proc yield::run {dir corner mean sigma step} {
    variable project
    variable controller
    variable columns
    set parameters [file join $dir params_$corner.txt]
    set out [open $parameters w]
    puts $out "# calibration only: the read figures do not matter here"
    puts $out "t_clk_wl 0.6\nt_wl_sae 0.8\nt_sae_out 0.3\nsplit_rate_mv_per_ns 200\nstep_mv $step"
    for {set column 0} {$column < 8} {incr column} {
        puts $out "untrimmed_mv_$column 0"
    }
    close $out
    set offsets [file join $dir offsets_$corner.txt]
    set out [open $offsets w]
    puts $out [join [yield::normal $columns $mean $sigma] \n]
    close $out
    set image [file join $dir yield.vvp]
    exec iverilog -g2012 -o $image {*}[lmap path [concat {model/meisa.sv} $controller {model/meisa_yield_bench.sv}] {file join $project $path}] 2>@1
    set text [exec vvp -n $image +meisa_params=$parameters +offsets=$offsets 2>@1]
    if {[regexp -line {^.*FATAL.*$} $text line]} {
        error "the yield bench failed: $line"
    }
    yield::summary $text $columns $step
}

proc yield::main {} {
    variable corners
    variable columns
    variable seed
    variable project
    set dir [file join $project build calibration_yield]
    file mkdir $dir
    expr {srand($seed)}
    dict for {corner spread} $corners {
        dict with spread {
            set result [yield::run $dir $corner $mean $sigma $step]
        }
        puts "$corner: $columns columns, untrimmed [dict get $spread mean] +- [dict get $spread sigma] mV, step [dict get $spread step] mV"
        puts [format "%s largest_residual_mv = %.3f" $corner [dict get $result largest_residual_mv]]
        puts [format "%s largest_residual_steps = %.3f" $corner [dict get $result largest_residual_steps]]
        puts [format "%s end_code_pct = %.2f" $corner [dict get $result end_code_pct]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {yield::main} message]} {
        puts stderr "calibration_yield: $message"
        exit 1
    }
}
