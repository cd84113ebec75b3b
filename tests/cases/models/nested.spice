* made-up model library whose section opens another library's section
.lib tt
.param corner_factor=1
.lib "library.spice" ss
.endl tt
