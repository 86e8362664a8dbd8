squarer main pair of the generator on its own, ideal drain, coupled gates
.param atx=0.178 acw=0.020 scale=1 drain=0.3
vbias vsq 0 0.4615
vd sd 0 {drain}

* pins as in the blocking bench
vp1 rf_p p1 dc 0 ac 0.5 sin(0 {scale*atx/2} 1980meg)
vp2 p1 0 dc 0 sin(0 {scale*acw/2} 2060meg)
vn1 rf_n n1 dc 0 ac 0.5 180 sin(0 {-scale*atx/2} 1980meg)
vn2 n1 0 dc 0 sin(0 {-scale*acw/2} 2060meg)

* coupling, gate bias and devices of ctg_squarer
XCP rf_p g_p cap_cmim w=14.2u l=14.2u
XCN rf_n g_n cap_cmim w=14.2u l=14.2u
XRP1 g_p bp1 0 rppd w=0.5u l=48u
XRP2 bp1 bp2 0 rppd w=0.5u l=48u
XRP3 bp2 bp3 0 rppd w=0.5u l=48u
XRP4 bp3 vsq 0 rppd w=0.5u l=48u
XRN1 g_n bn1 0 rppd w=0.5u l=48u
XRN2 bn1 bn2 0 rppd w=0.5u l=48u
XRN3 bn2 bn3 0 rppd w=0.5u l=48u
XRN4 bn3 vsq 0 rppd w=0.5u l=48u
XMA sd g_p 0 0 sg13_lv_nmos w=96u l=0.13u ng=32
XMB sd g_n 0 0 sg13_lv_nmos w=96u l=0.13u ng=32

* one more main device on its own, gate driven at the bias, for the gate capacitance
vgm gm 0 dc 0.4615 ac 1
vdm dm 0 {drain}
XME dm gm 0 0 sg13_lv_nmos w=96u l=0.13u ng=32

.control
set num_threads=1
op
let id_rest = -i(vd)
echo "id_rest = $&id_rest"
ac lin 3 2139meg 2141meg
let share = abs(v(g_p)[1] / v(rf_p)[1])
let cgg = imag(-i(vgm)[1]) / (2 * pi * 2140e6)
echo "share_ac = $&share"
echo "cgg = $&cgg"
tran 10p 200n 0 10p
linearize i(vd) v(g_p)
write pair.raw
.endc
.end
