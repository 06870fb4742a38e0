# MEISA drawn core: the bitcell and the column slice, written as GDS into build/layout

set here [file dirname [file normalize [info script]]]
set out [file join [file dirname $here] build layout]
file mkdir $out
source [file join $here draw.tcl]
source [file join $here warh12t.tcl]
source [file join $here precharge_write.tcl]
source [file join $here sense_amp.tcl]
source [file join $here trim_array.tcl]
source [file join $here column_slice.tcl]

proc write_cell {cell out} {
    load $cell
    select top cell
    gds write [file join $out $cell.gds]
}

if {[catch {
    warh12t::draw
    write_cell warh12t $out
    column_slice::draw
    write_cell column_slice $out
} message]} {
    puts stderr "layout: $message\n$::errorInfo"
    exit 1
}
quit -noprompt
