input: differential-mode input admittance of rf_p and rf_n at 2140 MHz
* post-processed by benches/input.py

vsup vdd 0 {vdd}
vref ref 0 {vdd}
iref ref ibias 50u

* differential drive, half on each pin
vrp rf_p 0 dc 0 ac 0.5
vrn rf_n 0 dc 0 ac 0.5 180

vop im3_p 0 {vdd/2}
von im3_n 0 {vdd/2}
xdut vdd 0 ibias rf_p rf_n im3_p im3_n ctg

.control
set num_threads=1
ac lin 3 2139meg 2141meg
write ac_input.raw v(rf_p) v(rf_n) i(vrp) i(vrn)
.endc
.end
