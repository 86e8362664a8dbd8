ifresp: interstage response from sq_main, sq_dummy to if_p, if_n
* post-processed by benches/ifresp.py

vsup vdd 0 {vdd}
vref ref 0 {vdd}
iref ref ibias 50u
vrp rf_p 0 0
vrn rf_n 0 0
vop im3_p 0 {vdd/2}
von im3_n 0 {vdd/2}
xdut vdd 0 ibias rf_p rf_n im3_p im3_n ctg

* test current between the squarer outputs; the response is read as a ratio of node voltages
iinj xdut.sq_dummy xdut.sq_main dc 0 ac 1u

.control
set num_threads=1

* wide sweep for the edges and rejections, fine sweep over the band for the delay
ac dec 200 1meg 10g
write ac_wide.raw v(xdut.sq_main) v(xdut.sq_dummy) v(xdut.if_p) v(xdut.if_n) v(xdut.xbal.bg_p) v(xdut.xbal.bg_n)
ac lin 401 50meg 300meg
write ac_band.raw v(xdut.sq_main) v(xdut.sq_dummy) v(xdut.if_p) v(xdut.if_n)

* three points around each reported frequency
ac lin 3 3.99meg 4.01meg
write ac_4.raw v(xdut.sq_main) v(xdut.sq_dummy) v(xdut.if_p) v(xdut.if_n)
ac lin 3 79.99meg 80.01meg
write ac_80.raw v(xdut.sq_main) v(xdut.sq_dummy) v(xdut.if_p) v(xdut.if_n)
ac lin 3 157.49meg 157.51meg
write ac_157.raw v(xdut.sq_main) v(xdut.sq_dummy) v(xdut.if_p) v(xdut.if_n)
ac lin 3 4039.99meg 4040.01meg
write ac_4040.raw v(xdut.sq_main) v(xdut.sq_dummy) v(xdut.if_p) v(xdut.if_n)
.endc
.end
