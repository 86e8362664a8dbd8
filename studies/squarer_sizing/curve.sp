squarer device transfer curve

vd d 0 {vds}
vg g 0 0.5
xm d g 0 0 sg13_lv_nmos w={width}u l={length}u ng={fingers}

.control
set num_threads=1
set wr_singlescale
dc vg 0.2 1.0 0.001
let id = -i(vd)
wrdata transfer.txt id
.endc
.end
