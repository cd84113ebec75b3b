* pfet_01v8_hvt id-vg sweep with a series threshold-shift source
{{models}}
.option scale=1e-6
.temp 25

* bias, gate swept against the source
VS s 0 1.8
VB b 0 1.8
VD d 0 1.75
VG g s 0

* shift source and device
VSH_P g_dev g 0
Xp d g_dev s b sky130_fd_pr__pfet_01v8_hvt w={{width}} l={{length}}

.control
set num_threads=1
set rndseed=1
let index = 0
foreach level {{levels}}
  alter vsh_p dc = $level
  dc VG 0 -1.8 -0.0005

  let gap = v(g_dev) - v(g)
  meas dc applied find gap at=-0.9
  meas dc vth when i(vd)={{target}}

  wrdata sweep_{$&index}.txt i(vd)
  echo "QD P$&index applied=$&applied vth=$&vth"
  destroy all
  let index = index + 1
end
echo "QD END"
.endc
.end
