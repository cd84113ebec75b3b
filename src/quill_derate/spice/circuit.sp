{{models}}
.include "{{netlist}}"
.option scale=1e-6
.temp {{temperature}}

vvpwr vpwr 0 {{vdd}}
vvpb vpb 0 {{vdd}}
vvgnd vgnd 0 0
vvnb vnb 0 0
{{input_sources}}
{{loads}}
xdut {{ports}} {{subckt}}
