read_liberty $::env(ROUNDTRIP_LIBERTY)
read_verilog $::env(ROUNDTRIP_NETLIST)
link_design -no_black_boxes roundtrip
read_sdc $::env(ROUNDTRIP_SDC)
check_setup -verbose

foreach delay {max min} {
    puts "ROUNDTRIP $delay"
    report_checks -path_delay $delay -group_path_count 100000 -endpoint_path_count 1 \
        -unique_paths_to_endpoint -fields {slew capacitance input_pin net fanout} \
        -digits 6 -no_line_splits
}
puts "ROUNDTRIP END"
