# a made-up set of three ci cells with no validation plan, so it judges every vector at every unseen
# level as ci does, and its sessions are those of the ci run's cache
[[cell]]
name = "sky130_fd_sc_hd__xnor2_1"
sets = ["sample"]

[[cell]]
name = "sky130_fd_sc_hd__and2_2"
sets = ["sample"]
role = "enable"

[[cell]]
name = "sky130_fd_sc_hd__buf_1"
sets = ["sample"]
role = "buffer"

[[set]]
name = "sample"
no_ring = "the sample set is run only to show that a set from the cell list reaches its validation"
