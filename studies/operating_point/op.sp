operating point of the cubic-term generator
vsup vdd 0 {vdd}
vref ref 0 {vdd}
iref ref ibias 50u
vrp rf_p 0 0
vrn rf_n 0 0
vop im3_p 0 {vdd/2}
von im3_n 0 {vdd/2}
xdut vdd 0 ibias rf_p rf_n im3_p im3_n ctg
.control
set num_threads=1
set width=1000
op
let supply = -i(vsup)
let outputs = -(i(vop) + i(von))
echo "idd = $&supply"
echo "iout = $&outputs"
show n : ids vgs vds vth vdss gm gds
print all
.endc
.end
