* p-channel current mirror, two fingers a device

.subckt mirror iref iout vdd
XMP1 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 nf=2
XMP2 iout iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 nf=2
.ends
