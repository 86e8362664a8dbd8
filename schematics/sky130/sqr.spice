* squarer and dummy squarer quad

* every device is written as the four units that the row places apart; sizes are in um
* without a suffix, because the kit's models set scale=1u
.subckt sqr rf_p rf_n rf_cm sq_main sq_dummy vss
XMA1 sq_main rf_p vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8
XMA2 sq_main rf_p vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8
XMA3 sq_main rf_p vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8
XMA4 sq_main rf_p vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8
XMB1 sq_main rf_n vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8
XMB2 sq_main rf_n vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8
XMB3 sq_main rf_n vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8
XMB4 sq_main rf_n vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8
XMC1 sq_dummy rf_cm vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8
XMC2 sq_dummy rf_cm vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8
XMC3 sq_dummy rf_cm vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8
XMC4 sq_dummy rf_cm vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8
XMD1 sq_dummy rf_cm vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8
XMD2 sq_dummy rf_cm vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8
XMD3 sq_dummy rf_cm vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8
XMD4 sq_dummy rf_cm vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8
* end dummies, six gates at each end of the row
XME vss vss vss vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=12
.ends
