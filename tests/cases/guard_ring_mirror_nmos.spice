* p-channel current mirror and an n-channel device of another group

.subckt mirror iref iout vdd vss
XMP1 iref iref vdd vdd sg13_lv_pmos w=6u l=0.18u ng=2
XMP2 iout iref vdd vdd sg13_lv_pmos w=6u l=0.18u ng=2
XMN iout iout vss vss sg13_lv_nmos w=6u l=0.18u ng=2
.ends
