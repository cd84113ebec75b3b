* quill-derate pin capacitance from a DC sweep of small-signal analyses: {{cell}} pin {{pin}}
{{circuit}}
.control
set num_threads=1
set rndseed=1
set noaskquit
{{points}}
echo "QD END"
.endc
.end
