squarer device small-signal figures at one bias point

vd d 0 {vds}
vg g 0 dc {vgs} ac 1
{device}
* noiseless 1 ohm transresistance turns the drain current into a voltage
hsense sense 0 vd 1

.control
set num_threads=1

* gate capacitance at 2140 MHz, drain and source at AC ground
op
let id = -i(vd)
echo "id = $&id"
ac lin 1 2140meg 2140meg
let cgg = imag(-i(vg)) / (2 * pi * 2140e6)
echo "cgg = $&cgg"

* drain current noise at 160 MHz
noise v(sense) vg lin 1 160meg 160meg
setplot noise1
let sid = onoise_spectrum^2
echo "sid = $&sid"
.endc
.end
