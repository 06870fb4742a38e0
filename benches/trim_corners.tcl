#!/usr/bin/env tclsh
# Trim step and range of the sense amplifier at the five corners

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
set steps 9
set workers 2

proc corner {name} {
    foreach row $::corners {
        if {[lindex $row 0] eq $name} {
            return $row
        }
    }
    error "unknown corner '$name'"
}

# One decision of the amplifier alone. The split is the bench source setting in
# volts, which the coupling capacitors scale down before it reaches the bitlines.
proc deck {row code split seed timed} {
    lassign $row name process cap vdd temp
    set suffix [expr {$seed eq "" ? "" : "_mismatch"}]
    set text "* sense amplifier decision, $name, code $code
.lib $::models/cornerMOSlv.lib mos_$process$suffix
.lib $::models/cornerCAP.lib cap_$cap
.include $::pdk/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $::project/cells/trim_array.sp
.include $::project/cells/sense_amp.sp
.temp $temp
.param vdd=$vdd split=$split code=$code
.options method=gear reltol=1e-4
"
    if {$seed ne ""} {
        append text ".option seed=$seed\n"
    }
    append text {
vdd vdd 0 {vdd}

* clocks through kit buffers
vpre pre_in 0 pulse(0 {vdd} 0.4n 30p 30p 10n 20n)
xbpre pre_n pre_in vdd 0 sg13g2_buf_2
vsae sae_in 0 pulse(0 {vdd} 0.9n 30p 30p 10n 20n)
xbsae sae sae_in vdd 0 sg13g2_buf_4

* bitlines, precharged and released
cbl bl 0 40f
cblb blb 0 40f
xpbl bl pre_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xpblb blb pre_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xeq bl pre_n blb vdd sg13_lv_pmos w=1u l=0.13u

* split coupled in after release
vsp sp 0 pulse(0 {split*5} 0.5n 100p 100p 10n 20n)
vsn sn 0 pulse(0 {-split*5} 0.5n 100p 100p 10n 20n)
rsp sp spc 1k
rsn sn snc 1k
ccp spc bl 4f
ccn snc blb 4f

* trim code through kit buffers
vt0 t0 0 {vdd*(floor(code/1)%2)}
vt1 t1 0 {vdd*(floor(code/2)%2)}
vt2 t2 0 {vdd*(floor(code/4)%2)}
vt3 t3 0 {vdd*(floor(code/8)%2)}
vt4 t4 0 {vdd*(floor(code/16)%2)}
xb0 trim0 t0 vdd 0 sg13g2_buf_1
xb1 trim1 t1 vdd 0 sg13g2_buf_1
xb2 trim2 t2 vdd 0 sg13g2_buf_1
xb3 trim3 t3 vdd 0 sg13g2_buf_1
xb4 trim4 t4 vdd 0 sg13g2_buf_1

xsa bl blb sae trim0 trim1 trim2 trim3 trim4 sa_out vdd 0 sense_amp

* next stages
xdout dout sa_out vdd 0 sg13g2_buf_2
xctl ctl sa_out vdd 0 sg13g2_buf_1
cdout dout 0 10f

.tran 5p 4.5n 0 10p
.control
save v(bl) v(blb) v(sae) v(sa_out) v(xsa.outn) v(xsa.outp) v(vdd)
run
let bl_minus_blb = v(bl) - v(blb)
meas tran split_v find bl_minus_blb when v(sae)=0.1 rise=1
meas tran sae_t when v(sae)=0.6 rise=1
meas tran out_v find v(sa_out) at=4.4n
meas tran supply_v find v(vdd) at=4.4n
}
    if {$timed} {
        append text {let fall_level = supply_v / 2
meas tran outn_t when v(xsa.outn)=fall_level fall=1
let resolve_ps = (outn_t - sae_t) * 1e12
print resolve_ps
}
    }
    append text ".endc\n.end\n"
    return $text
}

proc number {text name} {
    set pattern "(?m)^\\s*$name\\s*=\\s*(\[-+0-9.eE\]+)\\s*$"
    if {![regexp -- $pattern $text -> value] || ![string is double -strict $value]} {
        error "no value of $name"
    }
    return $value
}

# Run one deck; returns the log text. Any ngspice error fails the whole run.
proc simulate {row code split seed {timed 0}} {
    set folder [file join $::work [lindex $row 0]]
    file mkdir $folder
    set path [file join $folder decision.sp]
    set out [open $path w]
    puts $out [deck $row $code $split $seed $timed]
    close $out
    set failed [catch {exec ngspice -b $path 2>@1} text]
    if {[regexp -line {^\s*(Error|ERROR|Fatal)\b.*$} $text line]} {
        error "ngspice failed at $row code $code split $split: $line"
    }
    if {[regexp {Timestep too small|simulation\(s\) aborted} $text line]} {
        error "ngspice failed at $row code $code split $split: $line"
    }
    return $text
}

# 1 when the amplifier decides bl > blb, read against half supply because a point
# within microvolts of the threshold can still be resolving when it is sampled
proc decide {row code seed split} {
    set text [simulate $row $code $split $seed]
    dict set ::measured $split [number $text split_v]
    expr {[number $text out_v] > [number $text supply_v] / 2.0}
}

# Input-referred offset in mV: the bitline split, sampled as sae starts to rise,
# at which the decision flips. Positive means bl must sit above blb.
proc offset {row code seed lo hi count} {
    set ::measured [dict create]
    set result [bisect::search [list decide $row $code $seed] $lo $hi $count]
    set below [dict get $::measured [dict get $result lo]]
    set above [dict get $::measured [dict get $result hi]]
    return [expr {1000.0 * ($below + $above) / 2.0}]
}

proc resolve_ps {row code split} {
    set text [simulate $row $code $split "" 1]
    return [number $text resolve_ps]
}

# The coupling capacitors pass about 0.53 of the split setting to the bitlines
proc setting {offset_mv} {
    expr {1.9e-3 * $offset_mv}
}

proc worker {name} {
    set row [corner $name]
    cd [file join $::work $name]
    foreach code {0 14 15 16 17 31} {
        set range [expr {$code == 0 || $code == 31 ? 0.15 : 0.03}]
        set value [offset $row $code "" -$range $range [expr {$::steps + 2}]]
        puts "nominal $name $code $value"
        flush stdout
        if {$code == 15 || $code == 31} {
            set time [resolve_ps $row $code [setting [expr {$value + 10.0}]]]
            puts "resolve $name $code $time"
            flush stdout
        }
    }
    for {set seed 1} {$seed <= $::samples} {incr seed} {
        set low [offset $row 15 $seed -0.05 0.05 $::steps]
        set start [setting $low]
        set high [offset $row 16 $seed [expr {$start - 0.002}] [expr {$start + 0.01}] [expr {$::steps - 2}]]
        puts "sample $name $seed $low $high"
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
        if {[regexp {^(nominal|resolve|sample) } $line]} {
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
            resolve { set resolve($name,[lindex $line 2]) [lindex $line 3] }
            sample {
                set mean [expr {([lindex $line 3] + [lindex $line 4]) / 2.0}]
                lappend untrimmed($name) $mean
                lappend sample_step($name) [expr {[lindex $line 4] - [lindex $line 3]}]
            }
        }
    }

    set largest_step 0
    set smallest_step 1e9
    set largest_offset 0
    foreach row $::corners {
        set name [lindex $row 0]
        foreach code {0 14 15 16 17 31} {
            if {![info exists nominal($name,$code)]} {
                error "no offset at $name code $code"
            }
        }
        if {![info exists untrimmed($name)] || [llength $untrimmed($name)] != $::samples} {
            error "missing mismatch samples at $name"
        }
        set step($name) [expr {$nominal($name,16) - $nominal($name,15)}]
        set range($name) [expr {$nominal($name,31) - $nominal($name,0)}]
        set local($name) [expr {max($nominal($name,15) - $nominal($name,14), $step($name), $nominal($name,17) - $nominal($name,16))}]
        set worst($name) 0
        foreach value $untrimmed($name) {
            set worst($name) [expr {max($worst($name), abs($value))}]
        }
        set largest_step [expr {max($largest_step, $step($name))}]
        set smallest_step [expr {min($smallest_step, $step($name))}]
        set largest_offset [expr {max($largest_offset, $worst($name))}]
    }
    set needed [expr {$largest_offset + 3 * $smallest_step}]
    set covered [expr {15.5 * $smallest_step}]
    set step_ok [expr {$largest_step <= 3.0 && $smallest_step > 0}]
    set range_ok [expr {$covered >= $needed}]

    set out [open [file join $::project doc trim_corners.md] w]
    puts $out "# Sense amplifier trim at the corners

The trim array hangs on the StrongARM output nodes. Each bit moves its cap_cmim units (1.145 um squares, about 2.15 fF) from outp to outn through a pair of PMOS unit switches, so code k leaves (2k - 31) units of imbalance and a larger code favours blb. On the integrating nodes a single unit would be far coarser than the step we can allow. On the output nodes the first stage's decision, held on 110 fF at each integrating node, divides it, and a fixed 100 fF on each output dilutes it further. The unit switch is 0.15 um wide and 0.5 um long, repeated 2^i times for bit i, so every bit has the same RC and the switch resistance trims the step at the fast corners most.

We simulated the amplifier alone with 40 fF bitlines released from a PMOS precharge and a split coupled in before sae rises. The offset is the bitline split, sampled as sae starts to rise, at which the decision flips (positive when bl must be above blb), found by bisection to about 0.1 mV. The step is the offset change from code 15 to code 16, and it must be positive.

These results come from `$command` (schematic, plain ngspice with the kit's corner libraries), started $started and taking [expr {$seconds / 60}] min of wall time on $::workers ngspice processes.

## Nominal devices

| Corner | Offset at 0 (mV) | 14 (mV) | 15 (mV) | 16 (mV) | 17 (mV) | 31 (mV) | Step 15 to 16 (mV) | Largest step 14 to 17 (mV) | Mean step 0 to 31 (mV) | Resolve at 15 (ps) | Resolve at 31 (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach row $::corners {
        set name [lindex $row 0]
        puts $out "| $name | [fmt $nominal($name,0)] | [fmt $nominal($name,14)] | [fmt $nominal($name,15)] | [fmt $nominal($name,16)] | [fmt $nominal($name,17)] | [fmt $nominal($name,31)] | [fmt $step($name)] | [fmt $local($name)] | [fmt [expr {$range($name) / 31.0}]] | [format %.0f $resolve($name,15)] | [format %.0f $resolve($name,31)] |"
    }
    puts $out "
The resolve time runs from sae at half supply to outn falling through half supply, with the split 10 mV beyond the offset at that code, so bl wins. At code 31 all 31 units load outn.

## Mismatch, $::samples samples a corner

The untrimmed offset of a sample is the mean of its offsets at codes 15 and 16, which carry one unit each way. Seeds 1 to $::samples were used at every corner.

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
        set steps [lsort -real $sample_step($name)]
        puts $out "| $name | [fmt $mean] | [fmt $sigma] | [fmt $worst($name)] | [fmt [lindex $steps 0]] | [fmt [lindex $steps end]] |"
    }
    puts $out "
## Bounds

| Bound | Value | Limit | Result |
|---|---|---|---|
| largest nominal step | [fmt $largest_step] mV | at most 3 mV | [expr {$step_ok ? "met" : "not met"}] |
| 15.5 smallest steps | [fmt $covered] mV | largest untrimmed plus 3 smallest steps, [fmt $needed] mV | [expr {$range_ok ? "met" : "not met"}] |"
    close $out
    return [expr {$step_ok && $range_ok}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "worker"} {
        set samples [lindex $argv 2]
        worker [lindex $argv 1]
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
