* squarer and dummy squarer quad in its first order (ACBDDBCA, two units of 16 fingers a device)

* every device is written as the two units that the row places apart; the generator
* writes each as one instance of the same total width and fingers
.subckt sqr rf_p rf_n rf_cm sq_main sq_dummy vss
XMA1 sq_main rf_p vss vss sg13_lv_nmos w=48u l=0.13u ng=16
XMA2 sq_main rf_p vss vss sg13_lv_nmos w=48u l=0.13u ng=16
XMB1 sq_main rf_n vss vss sg13_lv_nmos w=48u l=0.13u ng=16
XMB2 sq_main rf_n vss vss sg13_lv_nmos w=48u l=0.13u ng=16
XMC1 sq_dummy rf_cm vss vss sg13_lv_nmos w=48u l=0.13u ng=16
XMC2 sq_dummy rf_cm vss vss sg13_lv_nmos w=48u l=0.13u ng=16
XMD1 sq_dummy rf_cm vss vss sg13_lv_nmos w=48u l=0.13u ng=16
XMD2 sq_dummy rf_cm vss vss sg13_lv_nmos w=48u l=0.13u ng=16
* end dummies, two gates at each end of the row
XME vss vss vss vss sg13_lv_nmos w=12u l=0.13u ng=4
.ends
