squarer device bias at 1 mA
.lib cornerMOSlv.lib mos_tt

* one squarer device, drain at the quiescent load drop
vd drain 0 0.9
vg gate 0 0.6
xm drain gate 0 0 sg13_lv_nmos w=24u l=0.18u ng=8

.control
set num_threads=1

* gate voltage and transconductance at 1 mA
dc vg 0.4 0.9 0.002
let id = -i(vd)
let gm = deriv(id)
meas dc vgs_1ma find v(gate) when id=1m
meas dc gm_1ma find gm when id=1m
let gm_ms = 1000 * gm_1ma

* the same gm as a chord over 20 mV around the 1 mA point
let below = vgs_1ma - 0.01
let above = vgs_1ma + 0.01
meas dc id_below find id at=below
meas dc id_above find id at=above
let gm_chord_ms = (id_above - id_below) / 0.02 * 1000
let overdrive = 2m / gm_1ma
echo "vgs_1ma_v = $&vgs_1ma"
echo "gm_1ma_ms = $&gm_ms"
echo "overdrive_v = $&overdrive"
echo "gm_chord_ms = $&gm_chord_ms"
.endc
.end
