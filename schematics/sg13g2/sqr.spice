* squarer and dummy squarer quad

* every device is written as the four units that the row places apart; the generator
* writes each as one instance of the same total width and fingers
.subckt sqr rf_p rf_n rf_cm sq_main sq_dummy vss
XMA1 sq_main rf_p vss vss sg13_lv_nmos w=24u l=0.13u ng=8
XMA2 sq_main rf_p vss vss sg13_lv_nmos w=24u l=0.13u ng=8
XMA3 sq_main rf_p vss vss sg13_lv_nmos w=24u l=0.13u ng=8
XMA4 sq_main rf_p vss vss sg13_lv_nmos w=24u l=0.13u ng=8
XMB1 sq_main rf_n vss vss sg13_lv_nmos w=24u l=0.13u ng=8
XMB2 sq_main rf_n vss vss sg13_lv_nmos w=24u l=0.13u ng=8
XMB3 sq_main rf_n vss vss sg13_lv_nmos w=24u l=0.13u ng=8
XMB4 sq_main rf_n vss vss sg13_lv_nmos w=24u l=0.13u ng=8
XMC1 sq_dummy rf_cm vss vss sg13_lv_nmos w=24u l=0.13u ng=8
XMC2 sq_dummy rf_cm vss vss sg13_lv_nmos w=24u l=0.13u ng=8
XMC3 sq_dummy rf_cm vss vss sg13_lv_nmos w=24u l=0.13u ng=8
XMC4 sq_dummy rf_cm vss vss sg13_lv_nmos w=24u l=0.13u ng=8
XMD1 sq_dummy rf_cm vss vss sg13_lv_nmos w=24u l=0.13u ng=8
XMD2 sq_dummy rf_cm vss vss sg13_lv_nmos w=24u l=0.13u ng=8
XMD3 sq_dummy rf_cm vss vss sg13_lv_nmos w=24u l=0.13u ng=8
XMD4 sq_dummy rf_cm vss vss sg13_lv_nmos w=24u l=0.13u ng=8
* end dummies, six gates at each end of the row
XME vss vss vss vss sg13_lv_nmos w=36u l=0.13u ng=12
.ends
