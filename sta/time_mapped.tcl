# Mapped adder timing

# Take the inputs from the calling script
foreach name {library netlist top report} {
    if {![info exists $name]} {
        puts "Error: time_mapped.tcl needs the variable $name"
        exit 1
    }
}

# Read and link the mapped netlist
read_liberty $library
read_verilog $netlist
link_design $top
puts "linked $top [llength [get_cells *]] instances"

# Find the worst arrival at each output, with every input arriving at time zero.
# The path's last pin is its start point.
set count 0
foreach port [all_outputs] {
    set name [get_full_name $port]
    set ends [find_timing_paths -to $port -unconstrained -path_delay max]
    if {[llength $ends] == 0} {
        puts "noarrival $name"
    } else {
        set end [lindex $ends 0]
        set start [get_full_name [lindex [[$end path] pins] end]]
        set arrival [format %.9e [$end data_arrival_time]]
        puts "arrival $name [$end end_transition] $arrival $start"
    }
    incr count
}

# Write the worst path for the reader
report_checks -unconstrained -path_delay max > $report

# Close the report
puts "timed $count"
