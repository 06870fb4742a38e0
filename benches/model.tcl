# Real-number model: block characterisation, model read in Icarus and the transistor read it is held to

source [file join [file dirname [info script]] offset.tcl]
source [file join [file dirname [info script]] lib waves.tcl]

namespace eval model {
    variable project [file dirname [file dirname [file normalize [info script]]]]
    variable controller {rtl/meisa_clock_gate.sv rtl/meisa_column_search.sv rtl/meisa_ctrl.sv}

    # Parameters that the model reads, in its file's order
    variable names {t_clk_wl t_wl_sae t_sae_out split_rate_mv_per_ns step_mv
        untrimmed_mv_0 untrimmed_mv_1 untrimmed_mv_2 untrimmed_mv_3
        untrimmed_mv_4 untrimmed_mv_5 untrimmed_mv_6 untrimmed_mv_7}

    # Timed edges of the read deck. Its edge at 5 ns reads word 3 and sets dout,
    # 15 ns reads word 2 (a 0) and 25 ns word 3 (a 1).
    variable read_edges {15e-9 25e-9}

    # The path deck times the first two reads and stops after them
    variable path_reads {5e-9 v(wl3) 15e-9 v(wl2)}

    # Column deck: a read every 6 ns from 3 ns, word 1, word 0, word 1
    variable column_starts {9e-9 15e-9}
}

proc model::kit {} {
    file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice
}

# A finite decimal number
proc model::number {value} {
    regexp -- {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

# Time of the first crossing of a vector through level in [from, to]
proc model::cross {columns name level edge from to} {
    waves::crossing [waves::column $columns time] [waves::column $columns $name] $level $edge $from $to
}

# Half the supply, from the last sample of v(vdd)
proc model::half {columns} {
    set supply [lindex [waves::column $columns v(vdd)] end]
    if {$supply < 0.5 || $supply > 2.0} {
        error "supply at $supply V"
    }
    expr {$supply / 2.0}
}

# Clock to wordline and wordline to sae at half supply, each the larger of the
# reads. reads alternates the clock edge's nominal time and the wordline's name.
proc model::path {columns reads} {
    set half [model::half $columns]
    set clock_to_wl {}
    set wl_to_sae {}
    foreach {edge wordline} $reads {
        set clock [model::cross $columns v(clk) $half rise [expr {$edge - 1e-9}] [expr {$edge + 1e-9}]]
        set wl [model::cross $columns $wordline $half rise $clock [expr {$clock + 5e-9}]]
        set sae [model::cross $columns v(sae) $half rise $clock [expr {$clock + 5e-9}]]
        if {$sae <= $wl} {
            error "sae rises [format %.3f [expr {($wl - $sae) * 1e9}]] ns before $wordline"
        }
        lappend clock_to_wl [expr {($wl - $clock) * 1e9}]
        lappend wl_to_sae [expr {($sae - $wl) * 1e9}]
    }
    dict create t_clk_wl [tcl::mathfunc::max {*}$clock_to_wl] t_wl_sae [tcl::mathfunc::max {*}$wl_to_sae]
}

# Split growth and resolve of a column's reads. reads holds the start of each
# read window, the bit that the read cell holds and its wordline. The split is
# taken as sae crosses half supply, on the side that the bit pulls down, and
# divided by the time since the wordline crossed it. Returns the smaller rate,
# in mV/ns, and the larger sae to dout time, in ns.
proc model::column {columns reads} {
    set half [model::half $columns]
    set times [waves::column $columns time]
    set rates {}
    set resolves {}
    foreach {start bit wordline} $reads {
        if {$bit ni {0 1}} {
            error "bit '$bit' is not 0 or 1"
        }
        set stop [expr {$start + 5e-9}]
        set wl [model::cross $columns $wordline $half rise $start $stop]
        set sae [model::cross $columns v(sae) $half rise $start $stop]
        if {$sae <= $wl} {
            error "sae rises before $wordline in the read from [expr {$start * 1e9}] ns"
        }
        set bl [waves::at $times [waves::column $columns v(bl)] $sae]
        set blb [waves::at $times [waves::column $columns v(blb)] $sae]
        set split [expr {1000.0 * ($bit ? $bl - $blb : $blb - $bl)}]
        if {$split <= 0} {
            error "the read of a $bit has its split reversed at sae ([format %.1f $split] mV)"
        }
        set out [model::cross $columns v(dout) $half [expr {$bit ? "rise" : "fall"}] $sae $stop]
        lappend rates [expr {$split / (($sae - $wl) * 1e9)}]
        lappend resolves [expr {($out - $sae) * 1e9}]
    }
    dict create split_rate_mv_per_ns [tcl::mathfunc::min {*}$rates] t_sae_out [tcl::mathfunc::max {*}$resolves]
}

# Clock edge to dout at half supply, the larger of the reads. reads alternates
# the clock edge's nominal time and the edge that dout takes.
proc model::access {columns reads} {
    set half [model::half $columns]
    set delays {}
    foreach {edge direction} $reads {
        set clock [model::cross $columns v(clk) $half rise [expr {$edge - 1e-9}] [expr {$edge + 1e-9}]]
        set out [model::cross $columns v(dout) $half $direction $clock [expr {$clock + 5e-9}]]
        lappend delays [expr {($out - $clock) * 1e9}]
    }
    tcl::mathfunc::max {*}$delays
}

# Trim step and untrimmed offset from the thresholds (mV) at codes 15 and 16.
# A code that increases must favour blb, which raises the threshold.
proc model::trim {at15 at16} {
    foreach value [list $at15 $at16] {
        if {![model::number $value]} {
            error "threshold '$value' is no number"
        }
    }
    set step [expr {$at16 - $at15}]
    if {$step <= 0} {
        error "code 16 lowers the threshold from code 15 by [format %.3f [expr {-$step}]] mV: the trim favours bl as its code rises"
    }
    dict create step_mv $step untrimmed_mv [expr {($at15 + $at16) / 2.0}]
}

# Parameter file text from a dict of every model parameter
proc model::parameter_text {parameters title} {
    variable names
    set text "# $title\n"
    foreach name $names {
        if {![dict exists $parameters $name]} {
            error "no value for $name"
        }
        set value [dict get $parameters $name]
        if {![model::number $value]} {
            error "$name '$value' is no number"
        }
        append text [format "%s %.6g\n" $name $value]
    }
    return $text
}

# A parameter file read as the model reads it: every parameter once, nothing else
proc model::read_parameters {path} {
    variable names
    if {![file exists $path]} {
        error "no parameter file $path"
    }
    set parameters [dict create]
    set number 0
    foreach line [split [sim::read_file $path] \n] {
        incr number
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} {
            continue
        }
        if {[llength $line] != 2 || ![model::number [lindex $line 1]]} {
            error "$path line $number is not 'name value': $line"
        }
        lassign $line name value
        if {$name ni $names} {
            error "$path line $number: unknown parameter $name"
        }
        if {[dict exists $parameters $name]} {
            error "$path line $number: $name given twice"
        }
        dict set parameters $name $value
    }
    foreach name $names {
        if {![dict exists $parameters $name]} {
            error "$path lacks $name"
        }
    }
    return $parameters
}

# Icarus output of the model's read bench: its access time, and every read right
proc model::icarus {text} {
    if {[regexp -line -- {^.*(FATAL|ERROR|Error|error).*$} $text line]} {
        error "the model bench failed: [string trim $line]"
    }
    set reads [sim::value $text model_reads]
    set right [sim::value $text model_reads_ok]
    if {$reads < 1 || $right != $reads} {
        error "the model read $right of $reads words right"
    }
    set access [sim::value $text model_access_ns]
    if {$access <= 0} {
        error "model access $access ns"
    }
    return $access
}

proc model::error_pct {model transistor} {
    if {![model::number $model] || ![model::number $transistor] || $transistor <= 0} {
        error "no access times to compare: '$model' '$transistor'"
    }
    expr {100.0 * abs($model - $transistor) / $transistor}
}

# Sources of the path and read decks: reads of words 3, 2 and 3 on the edges at
# 5, 15 and 25 ns, calibration done, the trims at the calibrated code. The first
# read only sets dout, so the bitlines need not have settled from zero for it.
proc model::read_stimulus {code} {
    set text {
vcore vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vclock clk_source 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
xclock_buffer clk clk_source vdd_bench 0 sg13g2_buf_4
vrst_n rst_n_source 0 pwl(0 0 2n 0 2.05n {vdd})
vce ce_source 0 pwl(0 0 2.5n 0 2.55n {vdd})
vaddr0 addr0_source 0 pwl(0 0 2.5n 0 2.55n {vdd} 10n {vdd} 10.05n 0 20n 0 20.05n {vdd})
vaddr1 addr1_source 0 pwl(0 0 2.5n 0 2.55n {vdd})
xdrive_rst_n rst_n rst_n_source vdd_bench 0 sg13g2_buf_1
xdrive_ce ce ce_source vdd_bench 0 sg13g2_buf_1
xdrive_we we 0 vdd_bench 0 sg13g2_buf_1
xdrive_addr0 addr0 addr0_source vdd_bench 0 sg13g2_buf_1
xdrive_addr1 addr1 addr1_source vdd_bench 0 sg13g2_buf_1
xdrive_addr2 addr2 0 vdd_bench 0 sg13g2_buf_1
xdrive_addr3 addr3 0 vdd_bench 0 sg13g2_buf_1
xdrive_ready ready vdd_bench vdd_bench 0 sg13g2_buf_1
xdrive_cal cal 0 vdd_bench 0 sg13g2_buf_1
}
    append text [model::trims $code]
}

proc model::trims {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "code '$code' is outside 0 to 31"
    }
    set text ""
    for {set bit 0} {$bit < 5} {incr bit} {
        set level [expr {($code >> $bit) & 1 ? "vdd_bench" : "0"}]
        append text "xdrive_trim$bit trim$bit $level vdd_bench 0 sg13g2_buf_1\n"
    }
    return $text
}

proc model::control {stop waves vectors} {
    return "
.options method=gear reltol=1e-4
.save [join $vectors]
.control
tran 10p $stop 0 200p uic
set wr_singlescale
set wr_vecnames
wrdata $waves [join $vectors]
.endc
"
}

# Registers, timing, decoder and drivers with eight slices as their load
proc model::path_deck {code waves} {
    variable project
    set text ".include [model::kit]\n.include [file join $project benches model_path.sp]\n"
    append text [model::read_stimulus $code]
    append text "xpath clk rst_n ce we addr0 addr1 addr2 addr3 ready cal trim0 trim1 trim2 trim3 trim4 wl2 wl3 sae vdd 0 model_path\n"
    append text [model::control 18.5n $waves {v(vdd) v(clk) v(wl2) v(wl3) v(sae)}]
}

# Initial state of the column's 16 cells: word 3 holds 1, the others 0
proc model::cells {prefix separator values} {
    set nodes {}
    for {set cell 0} {$cell < 16} {incr cell} {
        set one [expr {[dict exists $values $cell] && [dict get $values $cell]}]
        set high [expr {$one ? {q vr} : {qn vl}}]
        foreach node {q qn vl vr} {
            if {$cell < 2} {
                set path "$prefix.xcolumn.xslice.xcell$cell[expr {$separator eq "." ? "." : "_"}]$node"
            } else {
                set path "$prefix.xcolumn.xcell$cell.$node"
            }
            lappend nodes "v($path)=[expr {$node in $high ? {{vdd}} : 0}]"
        }
    }
    return ".ic [join $nodes]\n"
}

# The transistor read: one column of the core with its periphery
proc model::read_deck {code separator waves} {
    variable project
    set text ".include [model::kit]\n.include [file join $project benches lib one_column.sp]\n"
    append text [model::read_stimulus $code]
    append text "xone clk rst_n ce we addr0 addr1 addr2 addr3 0 ready cal trim0 trim1 trim2 trim3 trim4 sa_out dout din_clk vdd 0 one_column\n"
    append text "cdout dout 0 10f\n"
    append text [model::cells xone $separator [dict create 3 1]]
    append text [model::control 28.5n $waves {v(vdd) v(clk) v(xone.wl2) v(xone.wl3) v(xone.sae) v(dout)}]
}

# One column, slice and 14 cells, read on words 1, 0 and 1 with sae a wordline
# to sae delay after the wordline, seven more slices on its wordlines and sae,
# and dout through the kit's buffer into 10 fF
proc model::column_deck {code separator wl_to_sae waves} {
    variable project
    set text ".include [model::kit]\n.include [file join $project cells column.sp]\n"
    append text {
vcore vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
xcolumn bl blb wl0 wl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n wr_en 0 sae trim0 trim1 trim2 trim3 trim4 sa_out vdd 0 column
xdout dout sa_out vdd 0 sg13g2_buf_2
cdout dout 0 10f

* the other seven columns on the same wordlines, precharge and sae
}
    for {set other 1} {$other < 8} {incr other} {
        append text "xother$other bl_$other blb_$other wl0 wl1 pre_n wr_en 0 sae trim0 trim1 trim2 trim3 trim4 spare_out$other vdd 0 column_slice\n"
        append text "cother_bl$other bl_$other 0 13f\ncother_blb$other blb_$other 0 13f\n"
    }
    append text {
* wordline drivers from kit buffers, precharge and sae from drivers of the timing generator's strength
xdriver0 wlb0 wl0 vdd 0 wl_driver
xdriver1 wlb1 wl1 vdd 0 wl_driver
xwlb0 wlb0 wlb0_source vdd_bench 0 sg13g2_buf_2
xwlb1 wlb1 wlb1_source vdd_bench 0 sg13g2_buf_2
xpre pre_n pre_source vdd_bench 0 sg13g2_buf_4
xsae sae sae_source vdd_bench 0 sg13g2_buf_8
xwr_en wr_en 0 vdd_bench 0 sg13g2_buf_1
cpre_n pre_n 0 16f
csae sae 0 16f
cwr_en wr_en 0 16f
}
    append text [model::trims $code]

    # reads from 3, 9 and 15 ns, each followed by 3 ns of precharge
    set pre "0 0"
    set sae "0 0"
    set wlb0 "0 {vdd}"
    set wlb1 "0 {vdd}"
    foreach start {3 9 15} word {1 0 1} {
        set wl_at [expr {$start + 0.2}]
        set sae_at [expr {$wl_at + $wl_to_sae}]
        if {$sae_at > $start + 2.5} {
            error "sae [format %.3f $wl_to_sae] ns after the wordline does not fit the column deck's reads"
        }
        append pre " ${start}n 0 [expr {$start + 0.05}]n {vdd} [expr {$start + 2.8}]n {vdd} [expr {$start + 2.85}]n 0"
        append sae [format " %.4fn 0 %.4fn {vdd} %.4fn {vdd} %.4fn 0" $sae_at [expr {$sae_at + 0.05}] [expr {$start + 2.6}] [expr {$start + 2.65}]]
        append wlb$word " ${wl_at}n {vdd} [expr {$wl_at + 0.05}]n 0 [expr {$start + 2.6}]n 0 [expr {$start + 2.65}]n {vdd}"
    }
    append text "vpre pre_source 0 pwl($pre)\nvsae sae_source 0 pwl($sae)\n"
    append text "vwlb0 wlb0_source 0 pwl($wlb0)\nvwlb1 wlb1_source 0 pwl($wlb1)\n"
    append text [string map {xone.xcolumn xcolumn} [model::cells xone $separator [dict create 1 1]]]
    append text [model::control 18n $waves {v(vdd) v(wl0) v(wl1) v(sae) v(bl) v(blb) v(dout)}]
}

# Thresholds at codes 15 and 16 in one ngspice session, after the controller's
# search, which gives the release split and the calibrated code
proc model::thresholds {} {
    variable ::offset::reach
    variable ::offset::guess_step
    variable ::offset::coarse_mv
    offset::start
    lassign [offset::search] code visited
    set at16 [offset::at 16 "" "" $coarse_mv]
    set at15 [offset::at 15 [expr {$at16 - $reach}] $at16 $coarse_mv [expr {$at16 - $guess_step}]]
    offset::stop
    dict create code $code at15 $at15 at16 $at16 decisions $::offset::decisions
}

proc model::icarus_run {dir parameter_file} {
    variable project
    variable controller
    set image [file join $dir model_read.vvp]
    set sources [lmap path [concat {model/meisa.sv} $controller {model/meisa_read_bench.sv}] {file join $project $path}]
    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
        error "iverilog failed: $message"
    }
    if {[catch {exec vvp -n $image +meisa_params=$parameter_file 2>@1} text]} {
        error "vvp failed: $text"
    }
    return $text
}

proc model::main {} {
    variable read_edges
    variable path_reads
    variable column_starts
    set dir [sim::setting dir]
    set netlist [sim::read_file [sim::setting netlist]]
    set separator [offset::separator $netlist]

    # trim step, untrimmed offset and calibrated code
    set found [model::thresholds]
    set code [dict get $found code]
    set trim [model::trim [dict get $found at15] [dict get $found at16]]

    # clock to wordline and wordline to sae
    set waves [file join $dir model_path_waves.txt]
    sim::run model_path [model::path_deck $code $waves]
    set path [model::path [waves::read $waves] $path_reads]

    # split growth and resolve on a column
    set waves [file join $dir model_column_waves.txt]
    sim::run model_column [model::column_deck $code $separator [dict get $path t_wl_sae] $waves]
    set column [model::column [waves::read $waves] [list [lindex $column_starts 0] 0 v(wl0) [lindex $column_starts 1] 1 v(wl1)]]

    # parameter file and the model's read
    set parameters [dict merge $path $column [dict create step_mv [dict get $trim step_mv]]]
    for {set index 0} {$index < 8} {incr index} {
        dict set parameters untrimmed_mv_$index [dict get $trim untrimmed_mv]
    }
    set parameter_file [file join $dir model_params.txt]
    set out [open $parameter_file w]
    puts -nonewline $out [model::parameter_text $parameters "MEISA model parameters, corner $::env(SIGNOFF_CORNER), [sim::setting vdd] V, [sim::setting temp] C"]
    close $out
    model::read_parameters $parameter_file
    set model_access [model::icarus [model::icarus_run $dir $parameter_file]]

    # the transistor read
    set waves [file join $dir model_read_waves.txt]
    sim::run model_read [model::read_deck $code $separator $waves]
    set read [waves::read $waves]
    set transistor_access [model::access $read [list [lindex $read_edges 0] fall [lindex $read_edges 1] rise]]
    set transistor_path [model::path [dict replace $read v(sae) [dict get $read v(xone.sae)] v(wl2) [dict get $read v(xone.wl2)] v(wl3) [dict get $read v(xone.wl3)]] [list [lindex $read_edges 0] v(wl2) [lindex $read_edges 1] v(wl3)]]

    puts "thresholds (code 15, code 16, mV): [format %.3f [dict get $found at15]] [format %.3f [dict get $found at16]], [dict get $found decisions] decisions"
    puts [format "model_access_ns = %.4f" $model_access]
    puts [format "transistor_access_ns = %.4f" $transistor_access]
    puts [format "access_error_pct = %.3f" [model::error_pct $model_access $transistor_access]]
    puts [format "transistor_clk_wl_ns = %.4f" [dict get $transistor_path t_clk_wl]]
    puts [format "transistor_wl_sae_ns = %.4f" [dict get $transistor_path t_wl_sae]]
    puts [format "split_at_sae_mv = %.2f" [expr {[dict get $parameters split_rate_mv_per_ns] * [dict get $parameters t_wl_sae]}]]
    puts "code = $code"
    foreach name {t_clk_wl t_wl_sae t_sae_out split_rate_mv_per_ns step_mv} {
        puts [format "%s = %.4f" $name [dict get $parameters $name]]
    }
    puts [format "untrimmed_mv = %.4f" [dict get $trim untrimmed_mv]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} message]} {
        catch offset::stop
        puts stderr "model: $message"
        exit 1
    }
}
