* made-up model library whose section holds a model card of its own
.lib tt
.param corner_factor=1
.model pfet_here pmos level=1
.endl tt
