[[cell]]
name = "sky130_fd_sc_hd__inv_1"
sets = ["flop", "unknown", "both"]

[[cell]]
name = "sky130_fd_sc_hd__dfxtp_1"
sets = ["flop", "both"]

[[cell]]
name = "sky130_fd_sc_hd__nocell_1"
sets = ["unknown", "both"]
