* made-up model library whose section never ends
.lib tt
.param corner_factor=1
.include continuous/fet_tt.spice
