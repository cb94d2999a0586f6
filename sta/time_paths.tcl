# Path timing

# Take the inputs from the calling script
foreach name {library netlist top spef sdc sdf mode source source_edge sink sink_edge throughs stages nets} {
    if {![info exists $name]} {
        puts "Error: time_paths.tcl needs the variable $name"
        exit 1
    }
}
if {$mode ne "write" && $mode ne "read"} {
    puts "Error: time_paths.tcl takes the mode write or read, not $mode"
    exit 1
}

# Read and link the path
read_liberty $library
read_verilog $netlist
link_design $top
puts "linked $top [llength [get_cells *]] instances"

# Read the parasitics and constraints, and in the second session the SDF
read_spef $spef
puts "begin parasitics"
report_parasitic_annotation
puts "end parasitics"
read_sdc $sdc
if {$mode eq "read"} {
    read_sdf $sdf
}

# Name the path's edges from the source through each stage's input to the sink
set options [list -${source_edge}_from [get_ports $source]]
foreach through $throughs {
    lassign $through edge pin
    lappend options -${edge}_through [get_pins $pin]
}
lappend options -${sink_edge}_to [get_ports $sink]

# Report the unclocked path with its input pins, max and min
foreach delay {max min} {
    puts "begin path $delay"
    report_checks -unconstrained -path_delay $delay {*}$options -format full -fields {input_pin} -digits 6
    puts "end path $delay"
}

# Report, in the first session, each stage's timing edges and each driver's net, then write the SDF
if {$mode eq "write"} {
    foreach stage $stages {
        lassign $stage from to
        puts "begin edges $from $to"
        report_edges -from [get_pins $from] -to [get_pins $to] -digits 6
        puts "end edges $from $to"
    }
    foreach net $nets {
        puts "begin net $net"
        report_net -digits 6 $net
        puts "end net $net"
    }
    write_sdf -digits 6 -no_timestamp -no_version $sdf
    puts "wrote sdf"
}

# List, in the second session, every arc that the SDF annotated
if {$mode eq "read"} {
    puts "begin annotation"
    report_annotated_delay -report_annotated
    puts "end annotation"
}

# Close the report
puts "done $mode"
