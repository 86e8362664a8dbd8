* squarer and dummy squarer quad in its first order (ACBDDBCA, two units of 16 fingers a device)

* every device is written as the two units that the row places apart; sizes are in um
* without a suffix, because the kit's models set scale=1u
.subckt sqr rf_p rf_n rf_cm sq_main sq_dummy vss
XMA1 sq_main rf_p vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=16
XMA2 sq_main rf_p vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=16
XMB1 sq_main rf_n vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=16
XMB2 sq_main rf_n vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=16
XMC1 sq_dummy rf_cm vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=16
XMC2 sq_dummy rf_cm vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=16
XMD1 sq_dummy rf_cm vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=16
XMD2 sq_dummy rf_cm vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=16
* end dummies, two gates at each end of the row
XME vss vss vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4
.ends
