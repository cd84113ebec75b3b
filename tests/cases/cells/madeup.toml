[[cell]]
name = "madeup_tie_1"
sets = ["tie"]
