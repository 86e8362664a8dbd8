headroom: operating point and peak blocking transient of the cubic-term generator

.param atx=0.178 acw=0.020

* supplies and reference
vsup vdd 0 {vdd}
vref ref 0 {vdd}
iref ref ibias 50u

* TX leakage and CW blocker, half of each differential peak on each pin
vp1 rf_p p1 dc 0 sin(0 {atx/2} 1980meg)
vp2 p1 0 dc 0 sin(0 {acw/2} 2060meg)
vn1 rf_n n1 dc 0 sin(0 {-atx/2} 1980meg)
vn2 n1 0 dc 0 sin(0 {-acw/2} 2060meg)

* outputs held at half the supply
vop im3_p 0 {vdd/2}
von im3_n 0 {vdd/2}

xdut vdd 0 ibias rf_p rf_n im3_p im3_n ctg

* saved device quantities

.control
set num_threads=1

* rest
op
write op.raw

* peak blocking
tran 10p 200n 0 10p
linearize
write tran.raw
.endc
.end
