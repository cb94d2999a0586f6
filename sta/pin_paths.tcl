# Pin path check

# Take the inputs from the calling script
foreach name {library netlist top checks} {
    if {![info exists $name]} {
        puts "Error: pin_paths.tcl needs the variable $name"
        exit 1
    }
}

# Read and link the netlist of one instance per cell
read_liberty $library
read_verilog $netlist
link_design $top
puts "linked $top [llength [get_cells *]] instances"

# Ask for the path from each input port to its output port, once per output edge.
# A check names the input edge to start from, or any, and the input ports to hold by
# case analysis while it is asked. The path's pins come from end to start, so they are
# turned round before printing.
set count 0
foreach check $checks {
    lassign $check from to start held

    # Hold the named ports
    set hold {}
    foreach {port level} $held {
        set_case_analysis $level [get_ports $port]
        lappend hold "$port=$level"
    }
    if {$hold eq {}} {
        set hold none
    } else {
        set hold [join $hold ,]
    }

    # Ask for each output edge
    if {$start eq "any"} {
        set from_option -from
    } else {
        set from_option -${start}_from
    }
    foreach edge {rise fall} {
        set ends [find_timing_paths $from_option [get_ports $from] -${edge}_to [get_ports $to] \
            -unconstrained -path_delay max]
        if {[llength $ends] == 0} {
            puts "nopath $from $to $start $hold $edge"
        } else {
            set end [lindex $ends 0]
            set names {}
            foreach pin [[$end path] pins] {
                set names [linsert $names 0 [get_full_name $pin]]
            }
            set arrival [format %.9e [$end data_arrival_time]]
            puts "path $from $to $start $hold $edge [$end end_transition] $arrival [join $names { }]"
        }
        incr count
    }

    # Release the held ports
    foreach {port level} $held {
        unset_case_analysis [get_ports $port]
    }
}

# Close the report
puts "checked $count"
