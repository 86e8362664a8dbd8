* p-channel current mirror, two fingers a device

.subckt mirror iref iout vdd
XMP1 iref iref vdd vdd sg13_lv_pmos w=6u l=0.18u ng=2
XMP2 iout iref vdd vdd sg13_lv_pmos w=6u l=0.18u ng=2
.ends
