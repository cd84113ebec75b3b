* quill-derate pin charge over one input edge: {{cell}}
{{circuit}}
.control
set num_threads=1
set rndseed=1
set noaskquit
{{points}}
echo "QD END"
.endc
.end
