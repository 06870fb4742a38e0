# Sense amplifier offset before and after calibration, one corner and one mismatch sample

source [file join [file dirname [info script]] lib sim.tcl]
source [file join [file dirname [info script]] lib bisect.tcl]

namespace eval offset {
    variable project [file dirname [file dirname [file normalize [info script]]]]
    variable controller [file join $project build rtl meisa_ctrl_cosim.vvp]

    # Split setting (volts at the bench sources) searched by the bisection
    variable reach 0.6
    variable steps 10
    variable fine_steps 7

    variable measured
}

# Figures from the offsets (mV) at codes 15 and 16 and at the calibrated code
proc offset::figures {at15 at16 calibrated code} {
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach value [list $at15 $at16 $calibrated] {
        if {![regexp -- $number $value]} {
            error "offset '$value' is no number"
        }
    }
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "code '$code' is outside 0 to 31"
    }
    return [dict create \
        untrimmed_mv [expr {($at15 + $at16) / 2.0}] \
        trimmed_mv [expr {abs($calibrated)}] \
        code_margin [expr {min($code, 31 - $code)}] \
        step_mv [expr {$at16 - $at15}] \
        code $code]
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

# The side of half supply that a decision lies on. Near its threshold the
# amplifier can still be resolving when it is sampled, and either answer is then
# right to within the search resolution, as it is for the controller.
proc offset::side {text name} {
    expr {[sim::value $text $name] > [sim::value $text supply_v] / 2.0}
}

# The trim code that the controller left, read from the levels of trim0 to trim4
proc offset::code {text} {
    set code 0
    for {set bit 0} {$bit < 5} {incr bit} {
        incr code [expr {[offset::bit $text trim${bit}_v] << $bit}]
    }
    return $code
}

# Supplies, the column with its wordlines low and no write, and the loads on sa_out
proc offset::column {} {
    variable project
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    return ".include $kit\n.include [file join $project cells column.sp]\n[offset::column_body]"
}

proc offset::column_body {} {
    return {
vcore vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

xcolumn bl blb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n 0 0 sae trim0 trim1 trim2 trim3 trim4 sa_out vdd 0 column

* next stages of sa_out
xdout dout sa_out vdd 0 sg13g2_buf_2
cdout dout 0 10f
xsample sample sa_out vdd 0 sg13g2_buf_1
}
}

# Calibration: the controller in Icarus runs its search on equal bitlines, one
# decision a cycle. Returns the code that it left once ready rose.
proc offset::calibrate {} {
    variable controller
    if {![file exists $controller]} {
        error "no controller at $controller: run 'make rtl'"
    }

    # ngspice lowers the case of a sim_args path, so the model is linked into the run folder
    set link [file join [sim::setting dir] controller.vvp]
    file delete $link
    file link -symbolic $link $controller

    set trims {}
    set analog {}
    set drivers {}
    for {set bit 39} {$bit >= 0} {incr bit -1} {
        lappend trims d_trim$bit
        lappend analog a_trim$bit
    }
    for {set bit 0} {$bit < 5} {incr bit} {
        append drivers "xdrive_trim$bit trim$bit a_trim$bit vdd_bench 0 sg13g2_buf_1\n"
    }
    set body [offset::column]
    append body "
* 100 MHz clock, reset pulsed low from 1 to 12 ns
vclock clock_source 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
xclock clk clock_source vdd_bench 0 sg13g2_buf_4
vreset reset_source 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 12n 0 12.05n {vdd})
xreset rst_n reset_source vdd_bench 0 sg13g2_buf_1

* every cycle: precharge while clk is low, release after the rising edge, sae 1 ns later
vpre pre_source 0 pulse(0 {vdd} 5.2n 50p 50p 4.95n 10n)
xpre pre_n pre_source vdd_bench 0 sg13g2_buf_2
vsae sae_source 0 pulse(0 {vdd} 6.2n 50p 50p 3.75n 10n)
xsae sae sae_source vdd_bench 0 sg13g2_buf_4

* controller, all eight sa_out inputs on this column
.model to_digital adc_bridge in_low=0.45 in_high=0.65 rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=80p t_fall=80p
.model logic d_cosim simulation=\"ivlng\" sim_args=\[\"$link\"\]
asense \[clk rst_n sa_out sa_out sa_out sa_out sa_out sa_out sa_out sa_out\] \[d_clk d_rst_n d_sa7 d_sa6 d_sa5 d_sa4 d_sa3 d_sa2 d_sa1 d_sa0\] to_digital
alogic \[d_clk d_rst_n d_sa7 d_sa6 d_sa5 d_sa4 d_sa3 d_sa2 d_sa1 d_sa0\] \[d_cal d_ready $trims\] logic
adrive \[d_cal d_ready [lrange $trims end-4 end]\] \[a_cal a_ready [lrange $analog end-4 end]\] to_analog
xdrive_cal cal a_cal vdd_bench 0 sg13g2_buf_1
xdrive_ready ready a_ready vdd_bench 0 sg13g2_buf_1
$drivers
.control
save v(ready) v(cal) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(vdd)
tran 20p 340n 0 50p
meas tran supply_v find v(vdd) at=339n
meas tran cal_start_v find v(cal) at=30n
meas tran ready_v find v(ready) at=339n
meas tran cal_v find v(cal) at=339n
meas tran trim0_v find v(trim0) at=339n
meas tran trim1_v find v(trim1) at=339n
meas tran trim2_v find v(trim2) at=339n
meas tran trim3_v find v(trim3) at=339n
meas tran trim4_v find v(trim4) at=339n
.endc
"
    set text [sim::run calibration $body]
    if {[offset::bit $text cal_start_v] != 1} {
        error "the controller never raised cal"
    }
    if {[offset::bit $text ready_v] != 1 || [offset::bit $text cal_v] != 0} {
        error "calibration did not finish in 31 cycles"
    }
    return [offset::code $text]
}

proc offset::trim_drivers {code} {
    set text ""
    for {set bit 0} {$bit < 5} {incr bit} {
        append text "vtrim$bit level$bit 0 {vdd*[expr {($code >> $bit) & 1}]}\n"
        append text "xdrive_trim$bit trim$bit level$bit vdd_bench 0 sg13g2_buf_1\n"
    }
    return $text
}

# One read-like decision at a forced code: release, split coupled in, sae 1 ns after release.
# Returns 1 when the amplifier decides bl > blb, sampled where the clock would fall.
proc offset::decide {code split} {
    variable measured
    set body [offset::column]
    append body "
.param split=$split
vpre pre_source 0 pulse(0 {vdd} 0.2n 50p 50p 10n 20n)
xpre pre_n pre_source vdd_bench 0 sg13g2_buf_2
vsae sae_source 0 pulse(0 {vdd} 1.2n 50p 50p 10n 20n)
xsae sae sae_source vdd_bench 0 sg13g2_buf_4
[offset::trim_drivers $code]
* split through a source resistance and coupling capacitors
vsplit_bl split_bl 0 pulse(0 {split/2} 0.3n 100p 100p 10n 20n)
vsplit_blb split_blb 0 pulse(0 {-split/2} 0.3n 100p 100p 10n 20n)
rsplit_bl split_bl couple_bl 1k
rsplit_blb split_blb couple_blb 1k
ccouple_bl couple_bl bl 4f
ccouple_blb couple_blb blb 4f
"
    append body {
.control
save v(bl) v(blb) v(sae) v(sa_out) v(vdd)
tran 5p 5n 0 20p
let bl_minus_blb = v(bl) - v(blb)
meas tran split_v find bl_minus_blb when v(sae)=0.1 rise=1
meas tran supply_v find v(vdd) at=4.9n
meas tran out_v find v(sa_out) at=4.9n
.endc
}
    set text [sim::run decision_$code $body]
    dict set measured $split [sim::value $text split_v]
    return [offset::side $text out_v]
}

# Input-referred offset in mV at a code: the bitline split, sampled as sae starts
# to rise, where the decision flips. Positive means bl must sit above blb. A
# narrow bracket, given in mV of split, is turned into settings by the coupling
# gain that the first wide search measured, and a narrow bracket that holds no
# flip falls back to the wide one.
proc offset::at {code {around ""}} {
    variable measured
    variable reach
    variable steps
    variable fine_steps
    variable gain
    set measured [dict create]
    if {$around ne ""} {
        lassign $around low high
        set decide [list offset::decide $code]
        if {![catch {bisect::search $decide [expr {1e-3 * $low / $gain}] [expr {1e-3 * $high / $gain}] $fine_steps} result]} {
            return [offset::between $result]
        }
        if {![string match "no flip*" $result]} {
            error $result
        }
    }
    set result [bisect::search [list offset::decide $code] -$reach $reach $steps]
    set gain [expr {([dict get $measured $reach] - [dict get $measured -$reach]) / (2.0 * $reach)}]
    return [offset::between $result]
}

# Measured split halfway between the two ends of a final bracket, in mV
proc offset::between {result} {
    variable measured
    set below [dict get $measured [dict get $result lo]]
    set above [dict get $measured [dict get $result hi]]
    expr {1000.0 * ($below + $above) / 2.0}
}

proc offset::main {} {
    set code [offset::calibrate]
    set at15 [offset::at 15]
    set at16 [offset::at 16 [list [expr {$at15 - 2.0}] [expr {$at15 + 8.0}]]]
    set calibrated [offset::at $code {-8.0 8.0}]
    set figures [offset::figures $at15 $at16 $calibrated $code]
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
        puts stderr "offset: $message"
        exit 1
    }
}
