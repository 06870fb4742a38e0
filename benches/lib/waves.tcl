# Waveforms written by ngspice's wrdata (wr_singlescale, wr_vecnames)

namespace eval waves {}

# Returns a dict of column name to list of values; the time column is "time"
proc waves::read {path} {
    if {![file exists $path]} {
        error "no waveform file $path"
    }
    set in [open $path r]
    set header [gets $in]
    set names [list]
    foreach word $header {
        lappend names [string tolower $word]
    }
    if {[lindex $names 0] ne "time" || [llength $names] < 2} {
        close $in
        error "$path does not start with a time column and named vectors"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name [list]
    }
    set width [llength $names]
    set row 1
    while {[gets $in line] >= 0} {
        incr row
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != $width} {
            close $in
            error "$path line $row has [llength $line] values, not $width"
        }
        foreach name $names value $line {
            if {![string is double -strict $value]} {
                close $in
                error "$path line $row: '$value' is no number"
            }
            dict lappend columns $name $value
        }
    }
    close $in
    if {[llength [dict get $columns time]] < 2} {
        error "$path holds fewer than two time points"
    }
    return $columns
}

proc waves::column {columns name} {
    set key [string tolower $name]
    if {![dict exists $columns $key]} {
        error "no vector $name in the waveforms"
    }
    return [dict get $columns $key]
}

# Index of the last time point at or before t (times ascend)
proc waves::index_before {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time $t lies outside the run ([lindex $times 0] to [lindex $times end])"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Linear interpolation of a vector at time t
proc waves::at {times values t} {
    set i [waves::index_before $times $t]
    if {$i == [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $i]
    set t1 [lindex $times $i+1]
    set v0 [lindex $values $i]
    set v1 [lindex $values $i+1]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# First time in [from, to] at which the vector crosses level the given way (rise or fall)
proc waves::crossing {times values level edge from to} {
    if {$edge ni {rise fall}} {
        error "edge must be rise or fall, not $edge"
    }
    set i [waves::index_before $times $from]
    set last [expr {[llength $times] - 1}]
    for {} {$i < $last} {incr i} {
        set t0 [lindex $times $i]
        if {$t0 > $to} {
            break
        }
        set v0 [lindex $values $i]
        set v1 [lindex $values $i+1]
        set crossed [expr {$edge eq "rise" ? ($v0 < $level && $v1 >= $level) : ($v0 > $level && $v1 <= $level)}]
        if {$crossed} {
            set t1 [lindex $times $i+1]
            set t [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            if {$t >= $from && $t <= $to} {
                return $t
            }
        }
    }
    error "no $edge through $level between $from and $to"
}

# Highest value in [from, to], the ends interpolated
proc waves::maximum {times values from to} {
    if {$from >= $to} {
        error "empty window $from to $to"
    }
    set highest [waves::at $times $values $from]
    set highest [expr {max($highest, [waves::at $times $values $to])}]
    set i [expr {[waves::index_before $times $from] + 1}]
    set last [llength $times]
    for {} {$i < $last && [lindex $times $i] < $to} {incr i} {
        set highest [expr {max($highest, [lindex $values $i])}]
    }
    return $highest
}
