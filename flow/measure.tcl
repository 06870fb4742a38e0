# Routed controller at one Liberty corner, in a session of its own

read_db $::env(MEISA_ODB)
foreach library $::env(MEISA_LIBERTY) {
    read_liberty $library
}

# The SDC's set_load is timed wrongly until the SPEF is read after it
read_spef $::env(MEISA_SPEF)
set ::clock_tree_built 1
source $::env(MEISA_SDC)
read_spef $::env(MEISA_SPEF)

if {$::env(MEISA_MEASURE) eq "timing"} {
    set_timing_derate -early -cell_delay 0.95
    set_timing_derate -late -cell_delay 1.05

    report_worst_slack -max -digits 4
    report_worst_slack -min -digits 4
    report_checks -path_delay max -digits 3
    report_checks -path_delay min -digits 3

    report_check_types -max_slew -max_capacitance -max_fanout -violators
    puts "max_slew_violations = [sta::max_slew_violation_count]"
    puts "max_capacitance_violations = [sta::max_capacitance_violation_count]"
    puts "max_fanout_violations = [sta::max_fanout_violation_count]"
    puts "antenna_violations = [check_antennas]"

    set core [[ord::get_db_block] getCoreArea]
    set micron [[ord::get_db_tech] getDbUnitsPerMicron]
    puts "core_area_um2 = [expr {double([$core dx]) * [$core dy] / $micron / $micron}]"
    exit
}

# After calibration the gate is closed (ready high), so nothing behind it switches and only its clock
# pin toggles. The sense amplifiers' outputs still move, at most once a read, every other cycle, and
# random data changes them half of those times.
set gates [get_cells -filter "ref_name == sg13g2_lgcp_1" *]
if {[llength $gates] != 1} {
    error "expected one sg13g2_lgcp_1, found [llength $gates]"
}
set_power_activity -pins [get_pins -of_objects $gates -filter "name == GATE"] -activity 0 -duty 0
set_power_activity -pins [all_registers -output_pins] -activity 0 -duty 0.5
set_power_activity -input_ports rst_n -activity 0 -duty 1
set_power_activity -input_ports {sa_out[*]} -activity 0.25 -duty 0.5

report_power -digits 6

# Gate clock pin at 2 edges a period, gated clock still
puts "clock_period_ns = [get_property [get_clocks clk] period]"
foreach pin {CLK GCLK} {
    set activity [get_property [get_pins -of_objects $gates -filter "name == $pin"] activity]
    puts "gate_[string tolower $pin]_density = [lindex $activity 0]"
}
