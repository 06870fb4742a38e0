# Netlist edit for the read noise margin: split one node of a subcircuit

namespace eval split {}

# Join continuation lines, so that one element is one line
proc split::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\+(.*)$} $line -> rest] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# A MOS element, as a kit device subcircuit (x) or a bare model (m), has d g s b first
proc split::is_mos {words} {
    set kind [string tolower [string index [lindex $words 0] 0]]
    if {$kind ni {x m} || [llength $words] < 6} {
        return 0
    }
    return [regexp -nocase {(nmos|pmos|nfet|pfet)} [lindex $words 5]]
}

# Return the text of subcircuit $cell from $text, renamed to $newname, with $node cut in two:
# drains, sources and every other element stay on $node, the MOS gates move to ${node}_gate,
# and a source vnoise_$node (gate side +) joins them. Errors if the cell or the node is missing.
proc split::node {text cell node newname} {
    set gate ${node}_gate
    set source vnoise_$node
    set inside 0
    set found 0
    set out {}
    set gates 0
    set others 0

    foreach line [split::logical_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]

        if {!$inside} {
            if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
                if {$found} {
                    error "subcircuit $cell is defined twice"
                }
                set inside 1
                set found 1
                lappend out [join [lreplace $words 1 1 $newname]]
            }
            continue
        }

        if {$first eq ".ends"} {
            if {$gates == 0} {
                error "no gate in $cell is on node $node"
            }
            if {$others == 0} {
                error "no drain or source in $cell is on node $node"
            }
            lappend out "$source $gate $node dc 0"
            lappend out ".ends $newname"
            set inside 0
            continue
        }

        foreach word [lrange $words 1 end] {
            if {[string equal -nocase $word $gate]} {
                error "node $gate already exists in $cell"
            }
        }

        if {[split::is_mos $words]} {
            if {[string equal -nocase [lindex $words 2] $node]} {
                lset words 2 $gate
                incr gates
            }
            foreach index {1 3} {
                if {[string equal -nocase [lindex $words $index] $node]} {
                    incr others
                }
            }
            lappend out [join $words]
        } else {
            lappend out $line
        }
    }

    if {!$found} {
        error "no subcircuit $cell in the netlist"
    }
    if {$inside} {
        error "subcircuit $cell has no .ends"
    }
    return [join $out \n]\n
}
