feedthrough: IM3 at peak blocking against the output for a lone 1 mV input at 2145 MHz
* post-processed by benches/feedthrough.py

.param atx=0.178 acw=0.020

vsup vdd 0 {vdd}
vref ref 0 {vdd}
iref ref ibias 50u

* blockers for the transient; the AC analysis sees only the 1 mV differential input
vp1 rf_p p1 dc 0 ac 0.5m sin(0 {atx/2} 1980meg)
vp2 p1 0 dc 0 sin(0 {acw/2} 2060meg)
vn1 rf_n n1 dc 0 ac 0.5m 180 sin(0 {-atx/2} 1980meg)
vn2 n1 0 dc 0 sin(0 {-acw/2} 2060meg)

vop im3_p 0 {vdd/2}
von im3_n 0 {vdd/2}
xdut vdd 0 ibias rf_p rf_n im3_p im3_n ctg

.control
set num_threads=1

* output for the lone input, about the quiescent point
ac lin 3 2144meg 2146meg
write ac_feedthrough.raw i(vop) i(von) v(rf_p) v(rf_n)

* settled IM3 under peak blocking
tran 10p 200n 0 10p
linearize i(vop) i(von)
write tran_peak.raw
.endc
.end
