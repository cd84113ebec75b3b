[[cell]]
name = "madeup_tie_1"
sets = ["tie"]

[[cell]]
name = "madeup_buf_1"
sets = ["tie"]
role = "buffer"

[[set]]
name = "tie"
no_ring = "a tie cell has no input, so no ring can be formed"
