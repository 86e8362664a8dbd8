transfer from test currents at the squarer outputs and at if_p, if_n to if_p, if_n
vsup vdd 0 {vdd}
vref ref 0 {vdd}
iref ref ibias 50u
vrp rf_p 0 0
vrn rf_n 0 0
vop im3_p 0 {vdd/2}
von im3_n 0 {vdd/2}
xdut vdd 0 ibias rf_p rf_n im3_p im3_n ctg

.param squarer=1
isq xdut.sq_dummy xdut.sq_main dc 0 ac {squarer}
iif xdut.if_n xdut.if_p dc 0 ac {1 - squarer}

.control
set num_threads=1
ac lin 3 80meg 160meg
write transfer_squarer.raw v(xdut.if_p) v(xdut.if_n)
alterparam squarer=0
reset
ac lin 3 160meg 4120meg
write transfer_if.raw v(xdut.if_p) v(xdut.if_n)
.endc
.end
