* made-up model library whose section includes a file that does not exist
.lib tt
.param corner_factor=1
.include continuous/fet_tt.spice
.include continuous/absent.spice
.endl tt
