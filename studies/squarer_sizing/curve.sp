squarer device transfer curve

vd d 0 {vds}
vg g 0 0.5
{device}

.control
set num_threads=1
set wr_singlescale
dc vg 0.2 1.0 0.001
let id = -i(vd)
wrdata transfer.txt id
.endc
.end
