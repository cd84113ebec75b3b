* quill-derate delay and transition: {{cell}}
{{circuit}}
.control
set num_threads=1
set rndseed=1
set noaskquit
{{points}}
echo "QD END"
.endc
.end
