* quill-derate operating point at every input vector: {{cell}}
{{models}}
.include "{{netlist}}"
.option scale=1e-6
.temp {{temperature}}

vvpwr vpwr 0 {{vdd}}
vvpb vpb 0 {{vdd}}
{{input_sources}}
xdut {{ports}} {{subckt}}

.control
set num_threads=1
set rndseed=1
set noaskquit
{{points}}
echo "QD END"
.endc
.end
