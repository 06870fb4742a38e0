# Sense amplifier memory: the decision threshold after a forced decision toward bl and toward blb

source [file join [file dirname [info script]] offset.tcl]

namespace eval memory {
    # Setting of the forced split in the first cycle, about 50 mV at the bitlines
    variable forced 1.0

    # First bracket of settings, then brackets in mV
    variable reach 0.15
    variable wide_steps 7
    variable narrow_steps 6

    variable gain ""
    variable measured
    variable session ""
    variable supply ""
    variable separator .
    variable trials 0
}

# memory_steps and the figures beside it, from thresholds and step in mV
proc memory::figures {after_bl after_blb step} {
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach value [list $after_bl $after_blb $step] {
        if {![regexp -- $number $value]} {
            error "value '$value' is no number"
        }
    }
    if {$step <= 0} {
        error "step $step mV is not positive"
    }
    return [dict create \
        memory_steps [expr {abs($after_bl - $after_blb) / $step}] \
        threshold_after_bl_mv $after_bl \
        threshold_after_blb_mv $after_blb \
        step_mv $step]
}

# The decisions of one trial: the forced first one and the second, each 1 for
# bl, read from the latch's outputs (outp above outn when bl wins). The SR latch
# would keep the previous decision while a decision near its threshold is still
# resolving, which reads as memory; the latch nodes have no such bias.
# A first decision that does not follow its forced split is an error.
proc memory::decisions {text forced_bl} {
    set first [offset::latch $text first_v]
    if {$first != $forced_bl} {
        error "the forced decision went to [expr {$first ? "bl" : "blb"}]"
    }
    return [offset::latch $text out_v]
}

# Two calibration cycles of 10 ns in one transient. In each, the clock rises at
# 0.1 ns, the bitlines are released at 0.55 ns and sae rises at 1.55 ns on the
# floating bitlines, and sae falls with the clock at 5.1 ns. The first cycle's
# split is large and forces a decision; the second cycle's split is the one
# searched. The trims hold one code throughout.
proc memory::deck {vdd separator netlist} {
    set text [offset::column $vdd $separator $netlist]
    append text {
* clock phases
vclock clock_source 0 pulse(0 {vdd} 0.1n 50p 50p 4.95n 10n)
xclock clk clock_source vdd_bench 0 sg13g2_buf_4
vpre pre_source 0 pulse(0 {vdd} 0.55n 50p 50p 4.6n 10n)
xpre pre_n pre_source vdd_bench 0 sg13g2_buf_2
vsae sae_source 0 pulse(0 {vdd} 1.55n 50p 50p 3.5n 10n)
xsae sae sae_source vdd_bench 0 sg13g2_buf_4

* split through a source resistance and coupling capacitors
vsplit_bl split_bl 0 pwl(0 0 1n 0)
vsplit_blb split_blb 0 pwl(0 0 1n 0)
rsplit_bl split_bl couple_bl 1k
rsplit_blb split_blb couple_blb 1k
ccouple_bl couple_bl bl 4f
ccouple_blb couple_blb blb 4f

* trims
}
    for {set bit 0} {$bit < 5} {incr bit} {
        append text "vtrim$bit level$bit 0 pwl(0 0 1n 0)\n"
        append text "xdrive_trim$bit trim$bit level$bit vdd_bench 0 sg13g2_buf_1\n"
    }
    return $text
}

proc memory::start {} {
    variable session
    variable supply
    variable gain ""
    variable trials 0
    variable separator
    set supply [sim::setting vdd]
    set netlist [sim::read_file [sim::setting netlist]]
    set separator [offset::separator $netlist]
    set path [file join [sim::setting dir] memory_session.sp]
    set out [open $path w]
    puts $out "* sense_memory"
    puts $out ".include [sim::setting header]"
    puts $out ".include [sim::setting netlist]"
    puts $out [memory::deck $supply $separator $netlist]
    puts $out ".end"
    close $out
    set session [session::open $path]
    lassign [offset::outputs $separator] outp outn
    session::send $session [list \
        "set noinit" \
        "save v(bl) v(blb) v(sae) v(vdd) v($outp) v($outn)"]
}

proc memory::stop {} {
    variable session
    if {$session ne ""} {
        session::close $session
        set session ""
    }
}

# One trial at a code: a decision forced toward bl (1) or blb (0), then one at
# the searched split. Returns the second decision, 1 for bl.
proc memory::trial {code forced_bl split} {
    variable session
    variable separator
    variable supply
    variable forced
    variable measured
    variable trials
    set commands {}
    for {set bit 0} {$bit < 5} {incr bit} {
        set level [expr {(($code >> $bit) & 1) * $supply}]
        lappend commands "alter @vtrim$bit\[pwl\] = \[ 0 $level 1n $level \]"
    }
    set first [expr {($forced_bl ? 1.0 : -1.0) * $forced / 2.0}]
    set second [expr {$split / 2.0}]
    foreach {source sign} {vsplit_bl 1 vsplit_blb -1} {
        set one [expr {$sign * $first}]
        set two [expr {$sign * $second}]
        lappend commands "alter @$source\[pwl\] = \[ 0 0 0.6n 0 0.7n $one 5.4n $one 5.5n 0 10.6n 0 10.7n $two \]"
    }
    lappend commands \
        "tran 5p 13.1n 0 100p" \
        "let bl_minus_blb = v(bl) - v(blb)" \
        "meas tran split_v find bl_minus_blb when v(sae)=0.1 rise=2" \
        "meas tran supply_v find v(vdd) at=13n" \
        "let latch = v([lindex [offset::outputs $separator] 0]) - v([lindex [offset::outputs $separator] 1])" \
        "meas tran first_v find latch at=4.9n" \
        "meas tran out_v find latch at=13n"
    set text [session::send $session $commands]
    incr trials
    dict set measured $split [sim::value $text split_v]
    return [memory::decisions $text $forced_bl]
}

# Threshold in mV after a forced decision: the second cycle's bitline split, as
# sae starts to rise, where its decision flips. A larger split favours bl, so
# the bracket's ends are simulated only where the search never left them.
proc memory::threshold {code forced_bl {around ""} {count ""}} {
    variable measured
    variable gain
    variable reach
    variable wide_steps
    variable narrow_steps
    set measured [dict create]
    set decide [list memory::trial $code $forced_bl]
    if {$gain eq ""} {
        set result [bisect::search $decide -$reach $reach $wide_steps {0 1}]
        set settings [lsort -real [dict keys $measured]]
        set first [lindex $settings 0]
        set last [lindex $settings end]
        set gain [expr {([dict get $measured $last] - [dict get $measured $first]) / ($last - $first)}]
        if {$gain <= 0} {
            error "the split does not follow its setting (gain $gain)"
        }
    } else {
        lassign $around low high
        if {$count eq ""} {
            set count $narrow_steps
        }
        if {[catch {bisect::search $decide [expr {1e-3 * $low / $gain}] [expr {1e-3 * $high / $gain}] $count {0 1}} result]} {
            if {![string match "no flip*" $result]} {
                error $result
            }
            set measured [dict create]
            set result [bisect::search $decide [expr {-4.0 * $reach}] [expr {4.0 * $reach}] [expr {$wide_steps + 2}]]
        }
    }
    set ends {}
    foreach end {lo hi} {
        set setting [dict get $result $end]
        if {[dict exists $measured $setting]} {
            lappend ends [dict get $measured $setting]
        } else {
            lappend ends [expr {$gain * $setting}]
        }
    }
    expr {1000.0 * ([lindex $ends 0] + [lindex $ends 1]) / 2.0}
}

proc memory::main {} {
    variable trials
    memory::start
    set after_bl [memory::threshold 16 1]
    puts stderr "after bl at 16: $after_bl mV"
    set after_blb [memory::threshold 16 0 [list [expr {$after_bl - 1.5}] [expr {$after_bl + 1.5}]]]
    puts stderr "after blb at 16: $after_blb mV"
    set at15 [memory::threshold 15 1 [list [expr {$after_bl - 4.0}] [expr {$after_bl - 0.3}]] 5]
    memory::stop
    puts "trials = $trials"
    puts [format "threshold_15_after_bl_mv = %.3f" $at15]
    dict for {name value} [memory::figures $after_bl $after_blb [expr {$after_bl - $at15}]] {
        puts [format "%s = %.3f" $name $value]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {memory::main} message]} {
        catch memory::stop
        puts stderr "sense_memory: $message"
        exit 1
    }
}
