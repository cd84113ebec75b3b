.lib "{{models}}" tt
.include "{{netlist}}"
.option scale=1e-6
.temp {{temperature}}

.param vdd={{vdd}} td=0.1n tr=10p pw=1n
{{input_params}}
{{load_params}}

vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0
{{input_sources}}
{{loads}}
xdut {{ports}} {{subckt}}
