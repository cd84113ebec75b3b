read_liberty $::env(MAPPING_LIBERTY)
read_verilog $::env(MAPPING_NETLIST)
link_design -no_black_boxes add8
read_sdc $::env(MAPPING_SDC)
check_setup -verbose

puts "MAPPING PATH"
report_checks -path_delay max -to co -fields {slew capacitance input_pin} -digits 6 -no_line_splits
puts "MAPPING END"
