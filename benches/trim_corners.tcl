#!/usr/bin/env tclsh
# Trim step, range, resolve time and energy of the sense amplifier at the five corners

set here [file dirname [file normalize [info script]]]
set project [file dirname $here]
source [file join $here lib bisect.tcl]

set pdk /opt/pdk/ihp-sg13g2
if {[info exists env(PDK_ROOT)]} {
    set pdk [file join $env(PDK_ROOT) ihp-sg13g2]
}
set models [file join $pdk libs.tech ngspice models]
set work [file join $project build trim_corners]

# name process cap vdd temp
set corners {
    {tt tt typ 1.2 27}
    {ss ss wcs 1.08 -40}
    {ff ff bcs 1.32 125}
    {sf sf typ 1.08 -40}
    {fs fs typ 1.08 125}
}
set samples 20
set workers 2
set nominal_codes {0 7 8 14 15 16 17 23 24 31}

# Bench split setting in volts per mV of bitline split: the coupling capacitors
# pass about 0.53 of the setting to the bitlines.
set gain 1.9e-3

# The split at the bitlines that a read gives when sae rises, for the energy figure
set read_split_mv 200

# Bit 0's switch and its unit, the kit's smallest cap_cmim, for the switch time constant
set unit_fF 2.15

proc corner {name} {
    foreach row $::corners {
        if {[lindex $row 0] eq $name} {
            return $row
        }
    }
    error "unknown corner '$name'"
}

# The amplifier alone on its own supply, with 40 fF bitlines released from a
# PMOS precharge, a split coupled in after release and sa_out loaded as in the
# macro. The sources that a search changes start at zero. The trim's middle node
# starts at vdd, where its precharge device holds it while sae is low.
proc deck {row seed} {
    lassign $row name process cap vdd temp
    set suffix [expr {$seed eq "" ? "" : "_mismatch"}]
    set text "* sense amplifier decisions, $name
.lib $::models/cornerMOSlv.lib mos_$process$suffix
.lib $::models/cornerCAP.lib cap_$cap
.include $::pdk/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $::project/cells/trim_array.sp
.include $::project/cells/sense_amp.sp
.temp $temp
.param vdd=$vdd
.options method=gear reltol=1e-4
.ic v(sa_out)=0 v(xsa.hold)=$vdd
"
    if {$seed ne ""} {
        append text ".option seed=$seed\n"
    }
    append text {
vdd vdd 0 {vdd}
vamp vamp 0 {vdd}

* clocks through kit buffers
vpre pre_in 0 pulse(0 {vdd} 0.3n 30p 30p 10n 20n)
xbpre pre_n pre_in vdd 0 sg13g2_buf_2
vsae sae_in 0 pulse(0 {vdd} 0.8n 30p 30p 1.5n 20n)
xbsae sae sae_in vdd 0 sg13g2_buf_4

* bitlines, precharged and released
cbl bl 0 40f
cblb blb 0 40f
xpbl bl pre_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xpblb blb pre_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xeq bl pre_n blb vdd sg13_lv_pmos w=1u l=0.13u

* split coupled in after release
vsp sp 0 pulse(0 0 0.4n 100p 100p 10n 20n)
vsn sn 0 pulse(0 0 0.4n 100p 100p 10n 20n)
rsp sp spc 1k
rsn sn snc 1k
ccp spc bl 4f
ccn snc blb 4f

* trim code through kit buffers
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
xb0 trim0 t0 vdd 0 sg13g2_buf_1
xb1 trim1 t1 vdd 0 sg13g2_buf_1
xb2 trim2 t2 vdd 0 sg13g2_buf_1
xb3 trim3 t3 vdd 0 sg13g2_buf_1
xb4 trim4 t4 vdd 0 sg13g2_buf_1

xsa bl blb sae trim0 trim1 trim2 trim3 trim4 sa_out vamp 0 sense_amp

* next stages
xdout dout sa_out vdd 0 sg13g2_buf_2
xctl ctl sa_out vdd 0 sg13g2_buf_1
cdout dout 0 10f

* bit 0's trim switch on its own, for its resistance
xunit unit_d 0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
vunit unit_d 0 {vdd - 0.01}
.end
}
    return $text
}

proc number {text name} {
    set pattern "(?m)^\\s*$name\\s*=\\s*(\[-+\]?(?:\[0-9\]+\\.?\[0-9\]*|\\.\[0-9\]+)(?:\[eE\]\[-+\]?\[0-9\]+)?)(?:\\s|$)"
    if {![regexp -- $pattern $text -> value]} {
        error "no value of $name"
    }
    return $value
}

# One ngspice session a corner and sample
proc start {row seed} {
    set folder [file join $::work [lindex $row 0]]
    set path [file join $folder [expr {$seed eq "" ? "nominal" : "seed$seed"}].sp]
    set out [open $path w]
    puts $out [deck $row $seed]
    close $out
    set ::vdd [lindex $row 3]
    set ::session [session::open $path $folder]
    session::send $::session {"set noinit" "save v(bl) v(blb) v(sae) v(sa_out) v(xsa.outn) v(xsa.outp) i(vamp) i(vunit)"}
}

proc code {value} {
    set commands {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend commands "alter vt$bit dc = [expr {(($value >> $bit) & 1) * $::vdd}]"
    }
    session::send $::session $commands
}

proc split_commands {setting} {
    set high [expr {$setting * 5.0}]
    set low [expr {-$setting * 5.0}]
    list "alter @vsp\[pulse\] = \[ 0 $high 0.4n 100p 100p 10n 20n \]" "alter @vsn\[pulse\] = \[ 0 $low 0.4n 100p 100p 10n 20n \]"
}

# 1 when the amplifier decides bl > blb, read from the sign of outp - outn 1.45 ns
# after sae: a decision still resolving has taken its side there, while the SR
# latch would still hold the previous decision
proc decide {setting} {
    set text [session::send $::session [concat [split_commands $setting] {
        "tran 5p 3n 0 10p"
        "let bl_minus_blb = v(bl) - v(blb)"
        "meas tran split_v find bl_minus_blb when v(sae)=0.1 rise=1"
        "let latch = v(xsa.outp) - v(xsa.outn)"
        "meas tran out_v find latch at=2.25n"
    }]]
    dict set ::measured $setting [number $text split_v]
    expr {[number $text out_v] > 0}
}

# Input-referred offset in mV at a code: the bitline split, sampled as sae
# starts to rise, at which the decision flips. Positive means bl must sit above
# blb. The bracket is in mV of split; one that holds no flip is widened once.
proc offset {value low high count} {
    code $value
    set ::measured [dict create]
    if {[catch {bisect::search decide [expr {$::gain * $low}] [expr {$::gain * $high}] $count} result]} {
        if {![string match "no flip*" $result]} {
            error $result
        }
        set result [bisect::search decide [expr {$::gain * -90.0}] [expr {$::gain * 90.0}] [expr {$count + 3}]]
    }
    set below [dict get $::measured [dict get $result lo]]
    set above [dict get $::measured [dict get $result hi]]
    expr {1000.0 * ($below + $above) / 2.0}
}

# sae at half supply to sa_out and to outn at half supply, with bl 10 mV beyond
# the offset, and the fall of outn from 90 to 10 % of the supply
proc resolve {value offset_mv} {
    code $value
    set half [expr {$::vdd / 2.0}]
    set text [session::send $::session [concat [split_commands [expr {$::gain * ($offset_mv + 10.0)}]] [list \
        "tran 2p 3n 0 5p" \
        "meas tran sae_t when v(sae)=$half rise=1" \
        "meas tran out_t when v(sa_out)=$half rise=1" \
        "meas tran outn_t when v(xsa.outn)=$half fall=1" \
        "meas tran fall_start when v(xsa.outn)=[expr {0.9 * $::vdd}] fall=1" \
        "meas tran fall_end when v(xsa.outn)=[expr {0.1 * $::vdd}] fall=1" \
        "let resolve_ps = (out_t - sae_t) * 1e12" \
        "let outn_ps = (outn_t - sae_t) * 1e12" \
        "let fall_ps = (fall_end - fall_start) * 1e12" \
        "print resolve_ps outn_ps fall_ps"]]]
    list [number $text resolve_ps] [number $text outn_ps] [number $text fall_ps]
}

# Charge from the amplifier's own supply over one decision at a read's split and
# the precharge after it, less the leakage over the same time, in pJ
proc energy {value} {
    code $value
    set text [session::send $::session [concat [split_commands [expr {$::gain * $::read_split_mv}]] {
        "tran 5p 6n 0 10p"
        "meas tran idle_q integ i(vamp) from=0.1n to=0.7n"
        "meas tran read_q integ i(vamp) from=0.7n to=5.9n"
        "meas tran restored_v find v(xsa.outn) at=5.9n"
    }]]
    set idle [number $text idle_q]
    set read [number $text read_q]
    if {[number $text restored_v] < 0.99 * $::vdd} {
        error "outn not restored by the end of the energy window"
    }
    expr {-($read - $idle * 5.2 / 0.6) * $::vdd * 1e12}
}

proc switch_ohm {} {
    set text [session::send $::session {"op" "let unit_ohm = 0.01 / abs(i(vunit))" "print unit_ohm"}]
    number $text unit_ohm
}

proc worker {name} {
    set row [corner $name]
    set ::measured [dict create]

    start $row ""
    set ohm [switch_ohm]
    puts "switch $name $ohm"
    flush stdout
    set previous ""
    foreach value $::nominal_codes {
        if {$previous eq ""} {
            set found [offset $value -90.0 0.0 13]
        } else {
            set found [offset $value $previous [expr {$previous + 16.0 * ($value - $last)}] 12]
        }
        set previous $found
        set last $value
        puts "nominal $name $value $found"
        flush stdout
        if {$value == 15 || $value == 31} {
            puts "resolve $name $value [resolve $value $found]"
            flush stdout
        }
    }
    puts "energy $name [energy 15]"
    flush stdout
    session::close $::session

    for {set seed 1} {$seed <= $::samples} {incr seed} {
        start $row $seed
        set at15 [offset 15 -25.0 25.0 10]
        set at16 [offset 16 $at15 [expr {$at15 + 8.0}] 8]
        set at14 [offset 14 [expr {$at15 - 8.0}] $at15 8]
        set at17 [offset 17 $at16 [expr {$at16 + 8.0}] 8]
        session::close $::session
        puts "sample $name $seed $at14 $at15 $at16 $at17"
        flush stdout
    }
}

# Runs the corners in child processes, a few at a time, and collects their lines
proc gather {} {
    set waiting [lmap row $::corners {lindex $row 0}]
    set ::running 0
    set ::lines {}
    set ::failures {}
    while {[llength $waiting] > 0 || $::running > 0} {
        while {$::running < $::workers && [llength $waiting] > 0} {
            set name [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
            set pipe [open |[list [info nameofexecutable] [file join $::here trim_corners.tcl] worker $name $::samples 2>@1] r]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list collect $pipe $name]
            incr ::running
        }
        vwait ::running
    }
    if {[llength $::failures] > 0} {
        error "corners failed: [join $::failures {; }]"
    }
    return $::lines
}

proc collect {pipe name} {
    if {[gets $pipe line] >= 0} {
        if {[regexp {^(nominal|resolve|sample|energy|switch) } $line]} {
            lappend ::lines $line
            puts $line
            flush stdout
        } elseif {$line ne ""} {
            puts stderr "$name: $line"
        }
        return
    }
    if {[eof $pipe]} {
        fconfigure $pipe -blocking 1
        if {[catch {close $pipe} message]} {
            lappend ::failures "$name: $message"
        }
        incr ::running -1
    }
}

proc fmt {value} {
    format %.2f $value
}

proc report {lines started command seconds} {
    foreach line $lines {
        set kind [lindex $line 0]
        set name [lindex $line 1]
        switch $kind {
            nominal { set nominal($name,[lindex $line 2]) [lindex $line 3] }
            resolve { set resolve($name,[lindex $line 2]) [lrange $line 3 end] }
            energy { set energy($name) [lindex $line 2] }
            switch { set ohm($name) [lindex $line 2] }
            sample {
                lassign [lrange $line 3 end] at14 at15 at16 at17
                lappend untrimmed($name) [expr {($at15 + $at16) / 2.0}]
                foreach sample_value [list [expr {$at15 - $at14}] [expr {$at16 - $at15}] [expr {$at17 - $at16}]] {
                    lappend sample_step($name) $sample_value
                }
            }
        }
    }

    set largest_step 0
    set smallest_step 1e9
    set largest_offset 0
    foreach row $::corners {
        set name [lindex $row 0]
        foreach value $::nominal_codes {
            if {![info exists nominal($name,$value)]} {
                error "no offset at $name code $value"
            }
        }
        foreach value {15 31} {
            if {![info exists resolve($name,$value)]} {
                error "no resolve time at $name code $value"
            }
        }
        if {![info exists energy($name)] || ![info exists ohm($name)]} {
            error "no energy or switch resistance at $name"
        }
        if {![info exists untrimmed($name)] || [llength $untrimmed($name)] != $::samples} {
            error "missing mismatch samples at $name"
        }
        set step($name) [expr {$nominal($name,16) - $nominal($name,15)}]
        set local($name) [expr {max($nominal($name,15) - $nominal($name,14), $step($name), $nominal($name,17) - $nominal($name,16))}]
        set range($name) [expr {$nominal($name,31) - $nominal($name,0)}]
        set worst($name) 0
        foreach value $untrimmed($name) {
            set worst($name) [expr {max($worst($name), abs($value))}]
        }
        set steps($name) [lsort -real $sample_step($name)]
        set largest_step [expr {max($largest_step, [lindex $steps($name) end])}]
        set smallest_step [expr {min($smallest_step, [lindex $steps($name) 0])}]
        set largest_offset [expr {max($largest_offset, $worst($name))}]
    }
    set residual [expr {1.2 * $largest_step}]
    set needed [expr {$largest_offset + 3 * $smallest_step}]
    set covered [expr {15.5 * $smallest_step}]
    set step_ok [expr {$residual < 4.0 && $smallest_step > 0}]
    set range_ok [expr {$covered >= $needed}]

    set out [open [file join $::project doc trim_corners.md] w]
    puts $out "# Sense amplifier trim at the corners

The trim array hangs on the StrongARM's integrating nodes dn and dp. Bit i has 2^i units, each the kit's smallest legal cap_cmim, whose bottom plates a pair of PMOS switches puts on dn when the bit is set and on dp when it is clear. Every top plate sits on one middle node, which ten more units take to vss, so the charge that a side draws through its units is scaled by 10 / 41; code k leaves (2k - 31) units of imbalance and a larger code favours blb. The switches scale with their bits from 0.15 um for bit 0. Nothing else loads dn and dp but the amplifier's own devices and, on the drawn slice, its wiring.

We simulated the amplifier alone on its own supply, with 40 fF bitlines released from a PMOS precharge, a split coupled in before sae rises and sa_out loaded by a kit sg13g2_buf_2 driving 10 fF and a sg13g2_buf_1. The offset is the bitline split, sampled as sae starts to rise, at which the decision flips (positive when bl must be above blb), found by bisection to about 0.1 mV in one ngspice process a corner and sample. Each step is the offset change from one code to the next, and it must be positive.

These results come from `$command` (schematic, plain ngspice with the kit's corner libraries), started $started and taking [expr {$seconds / 60}] min of wall time on $::workers ngspice processes. The amplifier here carries no wiring. On the drawn slice about 44 fF of extracted wiring loads each of dn and dp, 14 fF of it between the two, and the offset bench on the extracted slice finds smaller steps than these, so the step bound below is judged there (offset rows at five corners), not here.

## Nominal devices

| Corner | Offset at 0 (mV) | 7 (mV) | 8 (mV) | 14 (mV) | 15 (mV) | 16 (mV) | 17 (mV) | 31 (mV) | Step 15 to 16 (mV) | Largest step 14 to 17 (mV) | Mean step 0 to 31 (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach row $::corners {
        set name [lindex $row 0]
        puts $out "| $name | [fmt $nominal($name,0)] | [fmt $nominal($name,7)] | [fmt $nominal($name,8)] | [fmt $nominal($name,14)] | [fmt $nominal($name,15)] | [fmt $nominal($name,16)] | [fmt $nominal($name,17)] | [fmt $nominal($name,31)] | [fmt $step($name)] | [fmt $local($name)] | [fmt [expr {$range($name) / 31.0}]] |"
    }
    puts $out "
## Speed, energy and switch time constant

The resolve time runs from sae at half supply to sa_out, and to outn, at half supply, with the split 10 mV beyond the offset at that code, so bl wins. At code 31 all 31 units load dn. The output fall is outn from 90 to 10 % of the supply in the same run. The switch time constant is bit 0's switch resistance, with its gate at 0 and both ends near vdd, times one 2.15 fF unit, which bounds the time constant of every bit since the switches scale with their units. The energy is the charge from the amplifier's own supply over one decision at a $::read_split_mv mV split and the precharge after it, times the supply, with the leakage over the same time taken off.

| Corner | Resolve to sa_out at 15 (ps) | at 31 (ps) | Resolve to outn at 15 (ps) | Output fall (ps) | Switch time constant (ps) | Energy a read (pJ) |
|---|---|---|---|---|---|---|"
    foreach row $::corners {
        set name [lindex $row 0]
        lassign $resolve($name,15) to_out to_outn fall
        set tau [expr {$ohm($name) * $::unit_fF * 1e-3}]
        puts $out "| $name | [format %.0f $to_out] | [format %.0f [lindex $resolve($name,31) 0]] | [format %.0f $to_outn] | [format %.0f $fall] | [format %.1f $tau] | [format %.3f $energy($name)] |"
    }
    puts $out "
## Mismatch, $::samples samples a corner

The untrimmed offset of a sample is the mean of its offsets at codes 15 and 16, which carry one unit each way. A sample's steps are those from code 14 to 15, 15 to 16 and 16 to 17. Seeds 1 to $::samples were used at every corner.

| Corner | Mean untrimmed (mV) | Sigma (mV) | Largest untrimmed (mV) | Smallest step (mV) | Largest step (mV) |
|---|---|---|---|---|---|"
    foreach row $::corners {
        set name [lindex $row 0]
        set sum 0.0
        foreach value $untrimmed($name) { set sum [expr {$sum + $value}] }
        set mean [expr {$sum / $::samples}]
        set square 0.0
        foreach value $untrimmed($name) { set square [expr {$square + ($value - $mean) ** 2}] }
        set sigma [expr {sqrt($square / ($::samples - 1))}]
        puts $out "| $name | [fmt $mean] | [fmt $sigma] | [fmt $worst($name)] | [fmt [lindex $steps($name) 0]] | [fmt [lindex $steps($name) end]] |"
    }
    puts $out "
## Bounds

Both bounds are taken over the sample steps. The residual after calibration is at most the largest step plus a fifth of a step for the amplifier's memory.

| Bound | Value | Limit | Result |
|---|---|---|---|
| largest sample step plus a fifth | [fmt $residual] mV | under 4 mV | [expr {$step_ok ? "met" : "not met"}] |
| 15.5 smallest sample steps | [fmt $covered] mV | largest untrimmed plus 3 smallest steps, [fmt $needed] mV | [expr {$range_ok ? "met" : "not met"}] |"
    close $out
    return [expr {$step_ok && $range_ok}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "worker"} {
        set samples [lindex $argv 2]
        if {[catch {worker [lindex $argv 1]} message]} {
            puts stderr $message
            exit 1
        }
        exit 0
    }
    if {[llength $argv] > 0} {
        lassign $argv samples workers
        if {$workers eq ""} {
            set workers 2
        }
    }

    file mkdir $work
    foreach row $corners {
        set folder [file join $work [lindex $row 0]]
        file mkdir $folder
        set init [open [file join $folder .spiceinit] w]
        puts $init [string map [list {$PDK_ROOT/$PDK} [file dirname $pdk]/ihp-sg13g2] [exec cat [file join $pdk libs.tech ngspice .spiceinit]]]
        puts $init "set num_threads=1"
        close $init
    }
    cd $work

    set started [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    set begin [clock seconds]
    set lines [gather]
    set passed [report $lines $started [join [list tclsh benches/trim_corners.tcl {*}$argv]] [expr {[clock seconds] - $begin}]]
    puts [exec cat [file join $project doc trim_corners.md]]
    exit [expr {!$passed}]
}
