peak blocking with the TX leakage as two tones 2 MHz apart
* each TX tone carries half the power of the single TX tone of the blocking bench
.param atx=0.178 acw=0.020
vsup vdd 0 {vdd}
vref ref 0 {vdd}
iref ref ibias 50u

vp1 rf_p p1 dc 0 sin(0 {atx/2/sqrt(2)} 1979meg)
vp2 p1 p2 dc 0 sin(0 {atx/2/sqrt(2)} 1981meg)
vp3 p2 0 dc 0 sin(0 {acw/2} 2060meg)
vn1 rf_n n1 dc 0 sin(0 {-atx/2/sqrt(2)} 1979meg)
vn2 n1 n2 dc 0 sin(0 {-atx/2/sqrt(2)} 1981meg)
vn3 n2 0 dc 0 sin(0 {-acw/2} 2060meg)

vop im3_p 0 {vdd/2}
von im3_n 0 {vdd/2}
xdut vdd 0 ibias rf_p rf_n im3_p im3_n ctg

.control
set num_threads=1
tran 10p 1.2u 0 10p
linearize i(vop) i(von)
write two_tone.raw
.endc
.end
