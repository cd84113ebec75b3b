[[cell]]
name = "sky130_fd_sc_hd__inv_1"
sets = ["flop", "unknown", "both"]

[[cell]]
name = "sky130_fd_sc_hd__dfxtp_1"
sets = ["flop", "both"]

[[cell]]
name = "sky130_fd_sc_hd__nocell_1"
sets = ["unknown", "both"]

[[cell]]
name = "sky130_fd_sc_hd__buf_1"
sets = ["flop", "unknown", "both"]
role = "buffer"

[[set]]
name = "flop"
no_ring = "the set holds no enable gate"

[[set]]
name = "unknown"
no_ring = "the set holds no enable gate"

[[set]]
name = "both"
no_ring = "the set holds no enable gate"
