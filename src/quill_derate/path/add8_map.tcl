yosys -import

set liberty $::env(MAPPING_LIBERTY)

read_liberty -lib $liberty
read_verilog $::env(MAPPING_DESIGN)
synth -top add8 -flatten
abc -liberty $liberty
opt_clean -purge
hierarchy -check -top add8
check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr $::env(MAPPING_NETLIST)
