peak blocking with transient noise in place of the interstage and lower-pair noise
.param atx=0.178 acw=0.020
.param squarer_na=1p if_na=1p step=20p
vsup vdd 0 {vdd}
vref ref 0 {vdd}
iref ref ibias 50u

vp1 rf_p p1 dc 0 sin(0 {atx/2} 1980meg)
vp2 p1 0 dc 0 sin(0 {acw/2} 2060meg)
vn1 rf_n n1 dc 0 sin(0 {-atx/2} 1980meg)
vn2 n1 0 dc 0 sin(0 {-acw/2} 2060meg)

vop im3_p 0 {vdd/2}
von im3_n 0 {vdd/2}
xdut vdd 0 ibias rf_p rf_n im3_p im3_n ctg

* white noise currents between the squarer outputs and between if_p and if_n
isq xdut.sq_dummy xdut.sq_main dc 0 trnoise({squarer_na} {step} 0 0)
iif xdut.if_n xdut.if_p dc 0 trnoise({if_na} {step} 0 0)

.control
set num_threads=1
tran 10p 4.2u 0 10p
linearize i(vop) i(von)
write noise_tran.raw
.endc
.end
