* p-channel current mirror and an n-channel device of another group

.subckt mirror iref iout vdd vss
XMP1 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 nf=2
XMP2 iout iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 nf=2
XMN iout iout vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.18 nf=2
.ends
