# Read noise margin of warh12t: a series DC source in each storage node in turn, both stored values

source [file join [file dirname [info script]] lib sim.tcl]
source [file join [file dirname [info script]] lib split.tcl]

namespace eval rnm {}

# Rows of 'x q x qn' from wrdata, as {x difference} pairs
proc rnm::read_sweep {text} {
    set points {}
    foreach line [split [string trim $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4} {
            error "sweep row is not 'x q x qn': $line"
        }
        foreach word $words {
            if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $word]} {
                error "sweep row holds no number: $line"
            }
        }
        lassign $words x q - qn
        lappend points [list $x [expr {$q - $qn}]]
    }
    if {[llength $points] < 2} {
        error "sweep has fewer than two points"
    }
    return $points
}

# Noise voltage where q - qn first changes sign, interpolated between the two points around it.
# The first point must hold the stored value ($stored is 0 or 1).
proc rnm::flip_point {points stored} {
    set held [expr {$stored ? 1 : -1}]
    lassign [lindex $points 0] x0 y0
    if {$y0 * $held <= 0} {
        error "the cell does not hold $stored at the start of the sweep"
    }
    foreach point [lrange $points 1 end] {
        lassign $point x y
        if {$y * $held <= 0} {
            return [expr {$x0 + ($x - $x0) * $y0 / ($y0 - $y)}]
        }
        set x0 $x
        set y0 $y
    }
    error "the cell never flips up to [lindex $points end 0] V"
}

# One case: node $node split, q stored as $stored; returns the margin in mV
proc rnm::measure {netlist node stored vdd} {
    set dir [sim::setting dir]
    set cell warh12t_$node
    set copy [file join $dir $cell.sp]
    set out [open $copy w]
    puts -nonewline $out [split::node $netlist warh12t $node $cell]
    close $out

    # State and the sweep direction that pushes the node toward its other rail
    set high [expr {$stored ? {q vr} : {qn vl}}]
    set nodeset {}
    foreach name {q qn vl vr} {
        set level [expr {$name in $high ? $vdd : 0}]
        lappend nodeset "v(xcell.$name)=$level"
        if {$name eq $node} {
            lappend nodeset "v(xcell.${name}_gate)=$level"
            set sign [expr {$level > 0 ? -1 : 1}]
        }
    }
    set data [file join $dir rnm_${node}$stored.txt]
    file delete $data

    # The bitlines hang on 10 ohm so that they stay within 2 mV of vdd. A precharge device of
    # the usual size lets them sag by 0.3 V under the DC read current, which hides the bump.
    # A DC sweep follows the held branch to its fold, where a bisection of fresh operating points could jump early.
    sim::run rnm_${node}$stored [join [list \
        ".include $copy" \
        "vdd vdd 0 {vdd}" \
        "xpwl wl 0 vdd vdd sg13_lv_pmos w=1u l=0.13u" \
        "rbl bl vdd 10" \
        "rblb blb vdd 10" \
        "xcell bl blb wl vdd 0 $cell" \
        ".nodeset [join $nodeset]" \
        ".control" \
        "dc v.xcell.vnoise_$node 0 [expr {$sign * $vdd}] [expr {$sign * 0.001}]" \
        "wrdata $data v(xcell.q) v(xcell.qn)" \
        ".endc"] \n]]
    if {![file exists $data]} {
        error "the sweep of $node with q = $stored wrote no data"
    }
    if {[catch {
        set points [rnm::read_sweep [sim::read_file $data]]
        set flip [rnm::flip_point $points $stored]
    } message]} {
        error "node $node with q = $stored: $message"
    }
    return [expr {abs($flip) * 1000.0}]
}

proc rnm::main {} {
    set netlist [sim::read_file [sim::setting netlist]]
    set vdd [sim::setting vdd]
    set worst {}
    foreach node {q qn vl vr} {
        foreach stored {0 1} {
            set margin [rnm::measure $netlist $node $stored $vdd]
            # named by the split node and the stored q
            puts [format "rnm_%s%d_mv = %.1f" $node $stored $margin]
            if {$worst eq {} || $margin < $worst} {
                set worst $margin
            }
        }
    }
    puts [format "rnm_mv = %.1f" $worst]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch rnm::main message]} {
        puts stderr "rnm: $message"
        exit 1
    }
}
