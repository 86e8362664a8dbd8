sqr two-tone blocking transient, cost of one time point
* study deck with plain resistor loads and ideal sources, run by run.sh,
* which points the .include below at the netlist under test

* models, typical corner
.lib cornerMOSlv.lib mos_tt

* device under test
.include ../../build/extracted/sqr.spice

* bias for about 1 mA per device
.param vbias=0.63
.param vsup=1.2
.param rload=300
* peak blocking tones, differential peak
.param f1=1980meg a1=178m
.param f2=2060meg a2=20m

* supplies and loads
vsup vdd 0 {vsup}
rmain vdd sq_main {rload}
rdummy vdd sq_dummy {rload}

* dummy gates at the bias alone
vcm rf_cm 0 {vbias}

* two-tone drive, half on each pin in opposite phase
vp1 rf_p p1 dc 0 sin(0 {a1/2} {f1})
vp2 p1 p2 dc 0 sin(0 {a2/2} {f2})
vpb p2 0 {vbias}
vn1 rf_n n1 dc 0 sin(0 {-a1/2} {f1})
vn2 n1 n2 dc 0 sin(0 {-a2/2} {f2})
vnb n2 0 {vbias}

* squarer quad
xdut rf_p rf_n rf_cm sq_main sq_dummy 0 sqr

.control
* one thread for the device load (ngspice's OpenMP default is 2)
set num_threads=1

* bias check
op
let vg = v(rf_cm)
let vmain = v(sq_main)
let id_main = (@vsup[dc] - v(sq_main)) / @rmain[resistance] / 2
let id_dummy = (@vsup[dc] - v(sq_dummy)) / @rmain[resistance] / 2
echo "vg = $&vg"
echo "v_main = $&vmain"
echo "id_main = $&id_main"
echo "id_dummy = $&id_dummy"

* run a: 80 ns, 10 ps maximum step
tran 10p 80n 0 10p
let n = length(time)
set points_a = "$&n"
let vm = mean(v(sq_main))
echo "vmain_mean_10p = $&vm"
echo "* figures after run a" > stat_a.cir
echo .control >> stat_a.cir
rusage trantime tranpoints traniter rejected tranloadtime >> stat_a.cir
echo .endc >> stat_a.cir

* run b: the same with a 5 ps maximum step
tran 5p 80n 0 5p
let n = length(time)
set points_b = "$&n"
let vm = mean(v(sq_main))
echo "vmain_mean_5p = $&vm"
echo "* figures after run b" > stat_b.cir
echo .control >> stat_b.cir
rusage trantime tranpoints traniter rejected tranloadtime >> stat_b.cir
echo .endc >> stat_b.cir

* ngspice keeps these figures per circuit and adds each analysis to them, so
* run b is the difference of the two readings. rusage prints them only as
* text: turn each reading into let lines and source them. Sourcing loads the
* (empty) file as the current circuit, so it comes after both runs.
shell sed -i -e "s/^Transient analysis time *=/let a_cpu =/" -e "s/^Transient timepoints *=/let a_pts =/" -e "s/^Transient iterations *=/let a_iter =/" -e "s/^Rejected timepoints *=/let a_rej =/" -e "s/^Transient load time *=/let a_load =/" stat_a.cir
shell sed -i -e "s/^Transient analysis time *=/let b_cpu =/" -e "s/^Transient timepoints *=/let b_pts =/" -e "s/^Transient iterations *=/let b_iter =/" -e "s/^Rejected timepoints *=/let b_rej =/" -e "s/^Transient load time *=/let b_load =/" stat_b.cir
source stat_a.cir
source stat_b.cir

let cpu_10p = a_cpu
let pts_10p = a_pts
let per_10p = cpu_10p / pts_10p
let iter_10p = a_iter
let rej_10p = a_rej
let load_10p = a_load
let cpu_5p = b_cpu - a_cpu
let pts_5p = b_pts - a_pts
let per_5p = cpu_5p / pts_5p
let iter_5p = b_iter - a_iter
let rej_5p = b_rej - a_rej
let load_5p = b_load - a_load

echo "points_10p = $&pts_10p"
echo "stored_10p = $points_a"
echo "cpu_10p = $&cpu_10p"
echo "per_point_10p = $&per_10p"
echo "iters_10p = $&iter_10p"
echo "rejected_10p = $&rej_10p"
echo "load_10p = $&load_10p"
echo "points_5p = $&pts_5p"
echo "stored_5p = $points_b"
echo "cpu_5p = $&cpu_5p"
echo "per_point_5p = $&per_5p"
echo "iters_5p = $&iter_5p"
echo "rejected_5p = $&rej_5p"
echo "load_5p = $&load_5p"
.endc

.end
