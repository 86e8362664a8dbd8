* squarer quad and a p-channel device of another group

.subckt sqr rf_p rf_n rf_cm sq_main sq_dummy vss
XMA1 sq_main rf_p vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=16
XMA2 sq_main rf_p vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=16
XMB1 sq_main rf_n vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=16
XMB2 sq_main rf_n vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=16
XMC1 sq_dummy rf_cm vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=16
XMC2 sq_dummy rf_cm vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=16
XMD1 sq_dummy rf_cm vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=16
XMD2 sq_dummy rf_cm vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=16
XME vss vss vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4
XMP vss vss vss vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 nf=2
.ends
