# Sense amplifier offset before and after calibration, one corner and one mismatch sample

source [file join [file dirname [info script]] lib sim.tcl]
source [file join [file dirname [info script]] lib bisect.tcl]

namespace eval offset {
    variable project [file dirname [file dirname [file normalize [info script]]]]

    # Crossing brackets and resolutions, mV of offset
    variable reach 4.0
    variable guess_step 2.0
    variable fine_mv 0.05
    variable coarse_mv 0.1

    # Farthest that a decision's resolve time places the threshold well
    variable near_mv 1.0

    # Split per volt of setting before any decision has measured it
    variable nominal_gain 0.07

    # Latch read 1.2 ns after sae, samples every 50 ps up to it for the resolve
    # time, and the part of vdd that counts as resolved
    variable read_time 2.25e-9
    variable first_sample 1.15e-9
    variable resolve_level 0.25

    variable gain ""
    variable measured
    variable released {}
    variable references {}
    variable session ""
    variable supply ""
    variable decisions 0
    variable crossed {}
    variable searched [dict create]
    variable separator .
    variable trim_time 0.4e-9
}

# Figures from the offsets (mV) at codes 15 and 16, at the calibrated code and at
# its neighbours ("" where a neighbour lies outside 0 to 31)
proc offset::figures {at15 at16 calibrated code below above} {
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach value [list $at15 $at16 $calibrated] {
        if {![regexp -- $number $value]} {
            error "offset '$value' is no number"
        }
    }
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "code '$code' is outside 0 to 31"
    }
    set steps {}
    foreach {neighbour value} [list [expr {$code - 1}] $below [expr {$code + 1}] $above] {
        if {$neighbour < 0 || $neighbour > 31} {
            if {$value ne ""} {
                error "an offset at code $neighbour, outside 0 to 31"
            }
            continue
        }
        if {![regexp -- $number $value]} {
            error "offset '$value' at code $neighbour is no number"
        }
        lappend steps [expr {abs($value - $calibrated)}]
    }
    return [dict create \
        trimmed_mv [expr {abs($calibrated)}] \
        untrimmed_mv [expr {($at15 + $at16) / 2.0}] \
        code_margin [expr {min($code, 31 - $code)}] \
        code $code \
        step_mv [tcl::mathfunc::max {*}$steps] \
        smallest_step_mv [tcl::mathfunc::min {*}$steps] \
        step_15_16_mv [expr {$at16 - $at15}]]
}

# The side that the latch took: 1 when outp lies above outn, so bl won. A
# decision that is still resolving when it is read has already taken its side.
proc offset::latch {text name} {
    set difference [sim::value $text $name]
    if {$difference == 0} {
        error "$name is exactly zero, no decision"
    }
    expr {$difference > 0}
}

# A logic level read from the log: 1 near vdd, 0 near vss, anything between is an error
proc offset::bit {text name} {
    set level [sim::value $text $name]
    set supply [sim::value $text supply_v]
    if {$level > 0.9 * $supply} {
        return 1
    }
    if {$level < 0.1 * $supply} {
        return 0
    }
    error "$name is at $level V, no logic level"
}

# The code on trim0 to trim4 as sae starts to rise
proc offset::code {text} {
    set code 0
    for {set bit 0} {$bit < 5} {incr bit} {
        incr code [expr {[offset::bit $text trim${bit}_v] << $bit}]
    }
    return $code
}

# When the latch difference reached level on the side that it finally took, and
# its growth time constant there, from samples of the difference. A decision still
# short of the level at the last sample is carried on at its last growth rate. Both
# are "" where the samples cannot tell: resolved before the first sample, or not
# growing.
proc offset::resolve {times values level} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "[llength $times] sample times for [llength $values] latch samples"
    }
    foreach value [concat $times $values [list $level]] {
        if {![bisect::number $value]} {
            error "latch sample '$value' is no number"
        }
    }
    set unknown [dict create late "" tau ""]
    set side [expr {[lindex $values end] < 0 ? -1.0 : 1.0}]
    set previous ""
    foreach time $times value $values {
        set size [expr {$side * $value}]
        if {$size >= $level} {
            if {$previous eq ""} {
                return $unknown
            }
            lassign $previous before_time before_size
            if {$before_size <= 0 || $before_size >= $size} {
                return $unknown
            }
            set tau [expr {($time - $before_time) / log($size / $before_size)}]
            return [dict create late [expr {$before_time + $tau * log($level / $before_size)}] tau $tau]
        }
        set previous [list $time $size]
    }
    lassign [lrange $times end-1 end] before_time time
    lassign [lmap value [lrange $values end-1 end] {expr {$side * $value}}] before_size size
    if {$before_size <= 0 || $size <= $before_size} {
        return $unknown
    }
    set tau [expr {($time - $before_time) / log($size / $before_size)}]
    return [dict create late [expr {$time + $tau * log($level / $size)}] tau $tau]
}

# How the netlist names the nets inside the column slice: '.' where the slice's
# blocks are subcircuits of a schematic, '_' where the slice is an extracted layout,
# whose nets are flat and carry the schematic's path joined with '_'
proc offset::separator {netlist} {
    if {![regexp -nocase -line {^\.subckt\s+column_slice\s} $netlist]} {
        error "the netlist defines no column_slice"
    }
    expr {[regexp -nocase -line {^\.subckt\s+sense_amp\s} $netlist] ? "." : "_"}
}

# A net inside the column slice, from its schematic path below the slice
proc offset::inner {separator path} {
    return "xcolumn.xslice.[string map [list . $separator] $path]"
}

# The latch's output nodes, outp and outn
proc offset::outputs {separator} {
    list [offset::inner $separator xsense.outp] [offset::inner $separator xsense.outn]
}

# Initial conditions for the operating point: the sixteen cells hold a
# checkerboard, the SR latch holds blb and the trim's middle node sits at vdd,
# where its precharge device holds it while sae is low. A node that the netlist
# does not name (an unlabelled net of a layout) is left out.
proc offset::initial {vdd separator netlist} {
    set nodes {}
    for {set cell 0} {$cell < 16} {incr cell} {
        set high [expr {$cell % 2 ? {q vr} : {qn vl}}]
        foreach node {q qn vl vr} {
            set path [expr {$cell < 2 ? [offset::inner $separator xcell$cell.$node] : "xcolumn.xcell$cell.$node"}]
            lappend nodes "v($path)=[expr {$node in $high ? $vdd : 0}]"
        }
    }
    lappend nodes "v(sa_out)=0" "v([offset::inner $separator xsense.hold])=$vdd"
    foreach plate {mid} {
        set name [expr {$separator eq "." ? $plate : "xsense_xtrim_$plate"}]
        if {[regexp -- "\\m$name\\M" $netlist]} {
            lappend nodes "v([offset::inner $separator xsense.xtrim.$plate])=$vdd"
        }
    }
    return ".ic [join $nodes]"
}

# Supplies, the column with all wordlines low and no write, and the loads on sa_out
proc offset::column {vdd separator netlist} {
    variable project
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    return ".include $kit
.include [file join $project cells column.sp]
[offset::initial $vdd $separator $netlist]
vcore vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

xcolumn bl blb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n 0 0 sae trim0 trim1 trim2 trim3 trim4 sa_out vdd 0 column

* next stages of sa_out
xdout dout sa_out vdd 0 sg13g2_buf_2
cdout dout 0 10f
xsample sample sa_out vdd 0 sg13g2_buf_1
"
}

# The kit flip-flop that drives a trim, from its reset to its first clock edge at
# 0.3 ns. The reset is released 0.25 ns before the edge, more than its recovery
# time; released 50 ps before it, the flip-flop missed the edge.
proc offset::flop_deck {} {
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    return ".include $kit
vbench vdd_bench 0 {vdd}
vclock clock_source 0 pwl(0 0 0.3n 0 0.35n {vdd})
xclock clk clock_source vdd_bench 0 sg13g2_buf_4
vreset reset_source 0 pwl(0 0 0.02n 0 0.05n {vdd})
xreset reset_n reset_source vdd_bench 0 sg13g2_buf_1
xflop flop_q flop_qn clk vdd_bench reset_n vdd_bench 0 sg13g2_dfrbp_1
"
}

# One calibration cycle from its rising edge at 0 ns: the trims move from the
# previous code to this one a kit flip-flop's clock-to-output after the edge, the
# bitlines are released at 0.45 ns and the split is coupled onto them through a
# source resistance, and sae rises at 1.05 ns on the floating bitlines. The
# sources that a decision changes start at zero and are set with alter.
proc offset::deck {vdd separator netlist} {
    set text [offset::column $vdd $separator $netlist]
    append text {
* precharge release and sense enable
vpre pre_source 0 pwl(0 0 0.45n 0 0.5n {vdd})
xpre pre_n pre_source vdd_bench 0 sg13g2_buf_2
vsae sae_source 0 pwl(0 0 1.05n 0 1.1n {vdd})
xsae sae sae_source vdd_bench 0 sg13g2_buf_4

* split through a source resistance and coupling capacitors
vsplit_bl split_bl 0 pwl(0 0 0.5n 0 0.6n 0)
vsplit_blb split_blb 0 pwl(0 0 0.5n 0 0.6n 0)
rsplit_bl split_bl couple_bl 1k
rsplit_blb split_blb couple_blb 1k
ccouple_bl couple_bl bl 4f
ccouple_blb couple_blb blb 4f

* trims from the previous code to this one
}
    for {set bit 0} {$bit < 5} {incr bit} {
        append text "vtrim$bit level$bit 0 pwl(0 0 0.4n 0 0.43n 0)\n"
        append text "xdrive_trim$bit trim$bit level$bit vdd_bench 0 sg13g2_buf_1\n"
    }
    return $text
}

proc offset::write_deck {name title body} {
    set path [file join [sim::setting dir] $name]
    set out [open $path w]
    puts $out "* $title"
    puts $out ".include [sim::setting header]"
    puts $out $body
    puts $out ".end"
    close $out
    return $path
}

# Opens the sample's ngspice session: the flip-flop's circuit first, which times
# the trims, then the column's. Every decision starts from its own operating
# point. Newton without gmin stepping never converges there, so it is skipped
# (noopiter), which saves a hundred iterations a decision.
proc offset::start {} {
    variable session
    variable supply
    variable gain ""
    variable decisions 0
    variable released {}
    variable references {}
    variable crossed {}
    variable searched [dict create]
    variable separator
    set supply [sim::setting vdd]
    set netlist [sim::read_file [sim::setting netlist]]
    set separator [offset::separator $netlist]
    set flop [offset::write_deck offset_flop.sp "offset, trim flip-flop" [offset::flop_deck]]
    set column [offset::write_deck offset_session.sp "offset, one sample" \
        ".include [sim::setting netlist]\n[offset::deck $supply $separator $netlist]"]
    set session [session::open $flop]
    session::send $session {"set noinit"}
    set clock_to_output [offset::time_trims]
    lassign [offset::outputs $separator] outp outn
    session::send $session [list \
        "source $column" \
        "option noopiter" \
        "save v(bl) v(blb) v(sae) v(vdd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v($outp) v($outn)"]
    return $clock_to_output
}

proc offset::stop {} {
    variable session
    if {$session ne ""} {
        session::close $session
        set session ""
    }
}

# alter commands for the trim and split sources of one decision. Trims that hold
# their code get no edge, which would only cost time steps.
proc offset::sources {code previous split} {
    variable supply
    variable trim_time
    set commands {}
    set start [format %.4g [expr {$trim_time * 1e9}]]
    set end [format %.4g [expr {$trim_time * 1e9 + 0.03}]]
    for {set bit 0} {$bit < 5} {incr bit} {
        set before [expr {(($previous >> $bit) & 1) * $supply}]
        set after [expr {(($code >> $bit) & 1) * $supply}]
        if {$before == $after} {
            lappend commands "alter @vtrim$bit\[pwl\] = \[ 0 $before 10n $after \]"
        } else {
            lappend commands "alter @vtrim$bit\[pwl\] = \[ 0 $before ${start}n $before ${end}n $after \]"
        }
    }
    set half [expr {$split / 2.0}]
    lappend commands "alter @vsplit_bl\[pwl\] = \[ 0 0 0.5n 0 0.6n $half \]"
    lappend commands "alter @vsplit_blb\[pwl\] = \[ 0 0 0.5n 0 0.6n [expr {-$half}] \]"
    return $commands
}

proc offset::sample_times {} {
    variable read_time
    variable first_sample
    set times {}
    for {set step 0} {$first_sample + $step * 0.05e-9 <= $read_time + 1e-12} {incr step} {
        lappend times [format %.5g [expr {$first_sample + $step * 0.05e-9}]]
    }
    return $times
}

# Measures of one decision: the split as sae starts to rise, the trims there, and
# the latch difference at the read and at the times that give its resolve time
proc offset::measures {} {
    variable read_time
    variable separator
    lassign [offset::outputs $separator] outp outn
    set commands [list \
        "let bl_minus_blb = v(bl) - v(blb)" \
        "meas tran split_v find bl_minus_blb when v(sae)=0.1 rise=1" \
        "meas tran supply_v find v(vdd) at=$read_time" \
        "let latch = v($outp) - v($outn)" \
        "meas tran out_v find latch at=$read_time"]
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend commands "meas tran trim${bit}_v find v(trim$bit) when v(sae)=0.1 rise=1"
    }
    set index 0
    foreach time [offset::sample_times] {
        lappend commands "meas tran latch[incr index]_v find latch at=$time"
    }
    return $commands
}

# One decision at a code, the trims coming from the previous code. Returns a dict:
# the decision, 1 when the amplifier decides bl > blb, read from the latch nodes
# 1.2 ns after sae, the split, and the resolve time and time constant (see
# offset::resolve).
proc offset::decide {code previous split} {
    variable session
    variable measured
    variable decisions
    variable resolve_level
    variable supply
    set text [session::send $session [concat [offset::sources $code $previous $split] [list "tran 5p 2.3n 0 20p"] [offset::measures]]]
    incr decisions
    if {[offset::code $text] != $code} {
        error "the trims show code [offset::code $text] at sae, not $code"
    }
    set times [offset::sample_times]
    set values {}
    for {set index 1} {$index <= [llength $times]} {incr index} {
        lappend values [sim::value $text latch${index}_v]
    }
    set result [offset::resolve $times $values [expr {$resolve_level * $supply}]]
    dict set result decision [offset::latch $text out_v]
    dict set result split [sim::value $text split_v]
    dict set measured $split $result
    return $result
}

# The trims' switching time in the column's runs: the kit flip-flop's output edge
# after its clock edge, which includes the clock's own buffer. Returns the
# clock-to-output time.
proc offset::time_trims {} {
    variable session
    variable trim_time
    set text [session::send $session {
        "tran 5p 1.4n 0 20p"
        "meas tran supply_v find v(vdd_bench) at=1.3n"
        "let half = supply_v / 2"
        "meas tran flop_t when v(flop_q)=half rise=1"
        "print flop_t"
    }]
    set delay [expr {[sim::value $text flop_t] - 0.3e-9}]
    if {$delay <= 0 || $delay > 1.0e-9} {
        error "flip-flop output $delay s after its clock edge, not between the edge and sae"
    }
    set trim_time $delay
    return $delay
}

# The controller's search: from 10000, for each bit from the MSB one decision
# at zero split with the trial bit set, the bit kept when the decision favours bl.
# Its first decision, on the code that reset left, gives the release split. The
# later ones are left out of it: their trims move just before release, and the
# switches' charge, coupled through the input pair, moves the bitlines by a few
# tenths of a millivolt that depend on the code.
proc offset::search {} {
    variable released
    variable searched
    set code 16
    set previous 16
    set visited {}
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set result [offset::decide $code $previous 0]
        if {$code == $previous} {
            lappend released [dict get $result split]
        }
        dict set searched $code $result
        set favours_bl [dict get $result decision]
        lappend visited $code $favours_bl
        set previous $code
        if {!$favours_bl} {
            set code [expr {$code & ~(1 << $bit)}]
        }
        if {$bit > 0} {
            set code [expr {$code | (1 << ($bit - 1))}]
        }
    }
    return [list $code $visited]
}

# Split per volt of setting, fitted through the release split to every decision
# made away from zero setting so far
proc offset::fit_gain {} {
    variable measured
    variable gain
    variable nominal_gain
    set sum_product 0.0
    set sum_square 0.0
    set release [offset::release]
    dict for {setting result} $measured {
        if {$setting != 0} {
            set sum_product [expr {$sum_product + $setting * ([dict get $result split] - $release)}]
            set sum_square [expr {$sum_square + $setting * $setting}]
        }
    }
    if {$sum_square == 0} {
        if {$gain eq ""} {
            set gain $nominal_gain
        }
        return $gain
    }
    set gain [expr {$sum_product / $sum_square}]
    if {$gain <= 0} {
        error "the split does not follow its setting (gain $gain)"
    }
    return $gain
}

# Distance in setting from a decision to its threshold, from its resolve time and
# the reference time that earlier crossings gave (see offset::calibrate); "" before
# any crossing or for a decision without a resolve time
proc offset::distance {result} {
    variable references
    variable gain
    if {[llength $references] == 0 || $gain eq "" || [dict get $result late] eq ""} {
        return ""
    }
    set reference [expr {[tcl::mathop::+ {*}$references] / [llength $references]}]
    expr {1e-3 * exp(-([dict get $result late] - $reference) / [dict get $result tau]) / $gain}
}

# Reference times from a finished crossing: a decision d mV from its threshold
# resolves at reference - tau ln(d). Decisions closer than 0.2 mV would carry the
# crossing's own uncertainty into the reference and are left out.
proc offset::calibrate {threshold} {
    variable measured
    variable references
    dict for {setting result} $measured {
        set distance [expr {1000.0 * abs([dict get $result split] - $threshold)}]
        if {[dict get $result late] ne "" && $distance >= 0.2 && $distance <= 5.0} {
            lappend references [expr {[dict get $result late] + [dict get $result tau] * log($distance)}]
        }
    }
}

# Setting for a split of the given mV, at the gain known so far; "" for ""
proc offset::setting {millivolts} {
    variable gain
    expr {$millivolts eq "" ? "" : 1e-3 * $millivolts / $gain}
}

# Input-referred offset in mV at a code: the bitline split, sampled as sae starts
# to rise, where the decision flips, taken against the release split. Positive
# means bl must sit above blb. The bracket (low, high) is in mV with the decisions
# at its ends known: a larger split favours bl. 'first' is the offset to try first
# when nothing estimates it yet. The search's decision at the code, made at zero
# setting, guides the estimate but proves nothing, since its trims had just moved;
# one too far from its threshold to place it well is left out. Without a bracket,
# or with one that holds no flip, a wide search of 40 mV each way checks both its
# ends; if those ends show that the gain was overestimated, the wide search is
# repeated once at the gain they measured.
proc offset::at {code low high width {first ""}} {
    variable measured
    variable reach
    variable crossed
    variable searched
    variable near_mv
    variable gain
    set measured [dict create]
    set decide [list offset::decide $code $code]
    set hints {}
    if {[dict exists $searched $code]} {
        set hint [dict get $searched $code]
        set distance [offset::distance $hint]
        if {$distance eq "" || 1e3 * $distance * $gain <= $near_mv} {
            set hints [list 0.0 $hint]
        }
    }
    set result ""
    if {$low ne ""} {
        offset::fit_gain
        set bracket [lmap value [list $low $high $width $first] {offset::setting $value}]
        if {[catch {bisect::close_in $decide {*}[lrange $bracket 0 2] {0 1} [lindex $bracket 3] offset::distance $hints} result]} {
            if {![string match "no flip*" $result]} {
                error $result
            }
            set result ""
        }
    }
    if {$result eq ""} {
        offset::fit_gain
        set wide [offset::setting [expr {10.0 * $reach}]]
        if {[catch {bisect::close_in $decide [expr {-$wide}] $wide [offset::setting $width] "" "" offset::distance $hints} result]} {
            if {![string match "no flip*" $result]} {
                error $result
            }
            offset::fit_gain
            if {[offset::setting [expr {10.0 * $reach}]] <= 1.2 * $wide} {
                error $result
            }
            set wide [offset::setting [expr {10.0 * $reach}]]
            set result [bisect::close_in $decide [expr {-$wide}] $wide [offset::setting $width] "" "" offset::distance $hints]
        }
    }
    offset::fit_gain
    set threshold [offset::between $result]
    offset::calibrate $threshold
    set offset [expr {1000.0 * ($threshold - [offset::release])}]
    lappend crossed $code [format %.3f $offset] [dict get $result count]
    return $offset
}

# Measured split halfway between the two ends of a final bracket, in volts
proc offset::between {result} {
    variable measured
    set ends {}
    foreach end {lo hi} {
        set setting [dict get $result $end]
        if {![dict exists $measured $setting]} {
            error "no measured split at the $end end of the final bracket"
        }
        lappend ends [dict get $measured $setting split]
    }
    expr {([lindex $ends 0] + [lindex $ends 1]) / 2.0}
}

# The split that the release alone leaves on the bitlines as sae rises, from the
# search's decisions at zero setting. The offsets are taken against it, since a
# read's signal builds on the same release.
proc offset::release {} {
    variable released
    if {[llength $released] == 0} {
        error "no decision at zero split yet"
    }
    expr {[tcl::mathop::+ {*}$released] / [llength $released]}
}

# Offsets at the calibrated code, its neighbours and codes 15 and 16, each found
# once. The search leaves the calibrated code's offset below zero and above minus
# one step, and a higher code never lowers the offset, so each bracket's ends are
# known from the offsets found before it, and the first split tried is the offset
# that the steps so far predict. A search that ended at code 0 or 31 may have run
# out of range, so that end's bracket reaches ten times as far. The calibrated
# code's offset is found to 0.05 mV; its neighbours and codes 15 and 16, which give
# the steps and the untrimmed offset, to 0.1 mV.
proc offset::crossings {code} {
    variable reach
    variable guess_step
    variable fine_mv
    variable coarse_mv
    if {$code == 0} {
        set base [offset::at $code [expr {-$reach}] [expr {10.0 * $reach}] $fine_mv 0.0]
    } elseif {$code == 31} {
        set base [offset::at $code [expr {-10.0 * $reach}] 0.0 $fine_mv [expr {-$reach / 4.0}]]
    } else {
        set base [offset::at $code [expr {-$reach}] 0.0 $fine_mv [expr {-$reach / 4.0}]]
    }
    set known [dict create $code $base]
    set step $guess_step
    if {$code < 31} {
        set above [offset::at [expr {$code + 1}] $base [expr {$base + $reach}] $coarse_mv [expr {$base + $step}]]
        dict set known [expr {$code + 1}] $above
        set step [expr {$above - $base}]
    }
    if {$code > 0} {
        set below [offset::at [expr {$code - 1}] [expr {$base - $reach}] $base $coarse_mv [expr {$base - $step}]]
        dict set known [expr {$code - 1}] $below
        if {$code == 31} {
            set step [expr {$base - $below}]
        }
    }

    set order [lsort -command [list offset::nearer $code] {15 16}]
    foreach other $order {
        if {[dict exists $known $other]} {
            continue
        }
        set nearest [lindex [lsort -command [list offset::nearer $other] [dict keys $known]] 0]
        set codes [lsort -integer [dict keys $known]]
        set steps [expr {([dict get $known [lindex $codes end]] - [dict get $known [lindex $codes 0]]) / ([lindex $codes end] - [lindex $codes 0])}]
        set from [dict get $known $nearest]
        set apart [expr {$other - $nearest}]
        set guess [expr {$from + $apart * max($steps, 0.1)}]
        if {$apart > 0} {
            set value [offset::at $other $from [expr {$from + $apart * $reach}] $coarse_mv $guess]
        } else {
            set value [offset::at $other [expr {$from + $apart * $reach}] $from $coarse_mv $guess]
        }
        dict set known $other $value
    }
    return $known
}

proc offset::nearer {code a b} {
    expr {abs($a - $code) - abs($b - $code)}
}

proc offset::main {} {
    variable decisions
    variable crossed
    set clock_to_output [offset::start]
    lassign [offset::search] code visited
    set known [offset::crossings $code]
    offset::stop

    set below [expr {[dict exists $known [expr {$code - 1}]] ? [dict get $known [expr {$code - 1}]] : ""}]
    set above [expr {[dict exists $known [expr {$code + 1}]] ? [dict get $known [expr {$code + 1}]] : ""}]
    set figures [offset::figures [dict get $known 15] [dict get $known 16] [dict get $known $code] $code $below $above]
    puts "search (code, favours bl): $visited"
    puts "crossings (code, offset mV, decisions): $crossed"
    puts [format "trim_switch_ns = %.3f" [expr {$clock_to_output * 1e9}]]
    puts "decisions = $decisions"
    puts [format "release_split_mv = %.3f" [expr {1000.0 * [offset::release]}]]
    dict for {name value} $figures {
        if {$name in {code code_margin}} {
            puts "$name = $value"
        } else {
            puts [format "%s = %.3f" $name $value]
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {offset::main} message]} {
        catch offset::stop
        puts stderr "offset: $message"
        exit 1
    }
}
