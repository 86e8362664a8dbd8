cmrr: beat at if_p, if_n for differential against common-mode two-tone drive
* post-processed by benches/cmrr.py

.param dm=1
.param atx=0.178 acw=0.020
* each pin carries half the level in antiphase (dm=1) or the full level in phase (dm=0)
.param kp={dm ? 0.5 : 1} kn={dm ? -0.5 : 1}

vsup vdd 0 {vdd}
vref ref 0 {vdd}
iref ref ibias 50u

vp1 rf_p p1 dc 0 sin(0 {kp*atx} 1980meg)
vp2 p1 0 dc 0 sin(0 {kp*acw} 2060meg)
vn1 rf_n n1 dc 0 sin(0 {kn*atx} 1980meg)
vn2 n1 0 dc 0 sin(0 {kn*acw} 2060meg)

vop im3_p 0 {vdd/2}
von im3_n 0 {vdd/2}
xdut vdd 0 ibias rf_p rf_n im3_p im3_n ctg

.control
set num_threads=1

* differential drive, then common mode
tran 10p 200n 0 10p
linearize v(xdut.if_p) v(xdut.if_n)
write tran_dm.raw
alterparam dm=0
reset
tran 10p 200n 0 10p
linearize v(xdut.if_p) v(xdut.if_n)
write tran_cm.raw
.endc
.end
