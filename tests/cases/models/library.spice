* made-up model library with two sections, for the section reader
.param outside=1

.lib tt
.param mc_switch=0
.param corner_factor=1
* models of the section
.include continuous/fet_tt.spice
.include "corners/tt.spice"
.endl tt

.lib ss
.param corner_factor=2
.include continuous/fet_ss.spice
.endl ss
