blocking: peak blocking transient, noise and conversion of the cubic-term generator
* post-processed by benches/blocking.py

.param scale=1 single=1 pair=0 delta=2e6
.param atx={0.178*scale} acw={0.020*scale}

* supplies and reference
vsup vdd 0 {vdd}
vref ref 0 {vdd}
iref ref ibias 50u

* TX leakage as one tone, or as two tones at 1980 MHz and delta above with the same mean power, and the CW blocker,
* half of each differential peak on each pin
vp1 rf_p p1 dc 0 sin(0 {single*atx/2} 1980meg)
vp2 p1 p2 dc 0 sin(0 {acw/2} 2060meg)
vp3 p2 p3 dc 0 sin(0 {pair*atx/2/sqrt(2)} 1980meg)
vp4 p3 0 dc 0 sin(0 {pair*atx/2/sqrt(2)} {1.98e9+delta})
vn1 rf_n n1 dc 0 sin(0 {-single*atx/2} 1980meg)
vn2 n1 n2 dc 0 sin(0 {-acw/2} 2060meg)
vn3 n2 n3 dc 0 sin(0 {-pair*atx/2/sqrt(2)} 1980meg)
vn4 n3 0 dc 0 sin(0 {-pair*atx/2/sqrt(2)} {1.98e9+delta})

* outputs held at half the supply, their currents sensed for the noise analysis
vop im3_p 0 {vdd/2}
von im3_n 0 {vdd/2}
hop sense_p 0 vop 1
hon sense_n 0 von 1

xdut vdd 0 ibias rf_p rf_n im3_p im3_n ctg

* test current into if_p, if_n for the lower pair transfer
iif xdut.if_n xdut.if_p dc 0 ac 1u

* test current between the squarer outputs for the interstage flatness, switched on for that analysis
iinj xdut.sq_dummy xdut.sq_main dc 0 ac 0

* replica of one squarer device on the gate and drain waveforms of xdut.xsq, 1 mV either side
erp rep_gp 0 vol='v(xdut.xsq.g_p) + 1m'
ern rep_gn 0 vol='v(xdut.xsq.g_p) - 1m'
erd rep_d 0 xdut.xsq.sd 0 1
vrp rep_d rep_dp 0
vrn rep_d rep_dn 0
xrp rep_dp rep_gp 0 0 squarer_unit
xrn rep_dn rep_gn 0 0 squarer_unit

.control
set num_threads=1

* rest current of the replica, and the balun gate offset at rest
op
write op.raw i(vrp) i(vrn) v(xdut.xbal.bg_p) v(xdut.xbal.bg_n)

* noise with each device's share at if_p, if_n, at the output current and at the lower pair drains;
* each analysis leaves a density and an integrated plot, so the densities are noise1, noise3, noise5
noise v(xdut.if_p, xdut.if_n) iif lin 2 80meg 160meg 1
setplot noise1
write noise_if.raw all
noise v(sense_p, sense_n) iif lin 3 2138.08meg 2141.92meg 1
setplot noise3
write noise_out.raw all
noise v(xdut.xgil.d_p, xdut.xgil.d_n) iif lin 2 160meg 4120meg 1
setplot noise5
write noise_lower.raw all

* lower pair transfer from if_p, if_n to its drains; ngspice's ac lin 2 gives one point, so three
ac lin 3 160meg 4120meg
write ac_lower.raw v(xdut.if_p) v(xdut.if_n) v(xdut.xgil.d_p) v(xdut.xgil.d_n)

* interstage gain at 80 MHz and 3 MHz either side, three halves of delta
alter iif acmag=0
alter iinj acmag=1u
ac lin 3 77meg 83meg
write ac_flat.raw v(xdut.sq_main) v(xdut.sq_dummy) v(xdut.if_p) v(xdut.if_n)

* peak blocking, then both tones 10 dB lower
tran 10p 200n 0 10p
linearize i(vop) i(von) i(vsup) i(vrp) i(vrn) v(xdut.if_p) v(xdut.if_n) v(xdut.xsq.g_p) v(xdut.xbal.bg_p) v(xdut.xbal.bg_n)
write tran_peak.raw
alterparam scale=0.31622777
reset
tran 10p 200n 0 10p
linearize i(vop) i(von) i(vsup) v(xdut.if_p) v(xdut.if_n)
write tran_low.raw

* peak blocking with the TX leakage as two tones, settled for 200 ns, then two envelope periods of 500 ns
alterparam scale=1
alterparam single=0
alterparam pair=1
reset
tran 10p 1200n 0 10p
linearize i(vop) i(von) v(rf_p) v(rf_n)
write tran_two.raw
.endc
.end
