* squarer quad and one device of another group

.subckt sqr rf_p rf_n rf_cm sq_main sq_dummy vss
XMA1 sq_main rf_p vss vss sg13_lv_nmos w=48u l=0.13u ng=16
XMA2 sq_main rf_p vss vss sg13_lv_nmos w=48u l=0.13u ng=16
XMB1 sq_main rf_n vss vss sg13_lv_nmos w=48u l=0.13u ng=16
XMB2 sq_main rf_n vss vss sg13_lv_nmos w=48u l=0.13u ng=16
XMC1 sq_dummy rf_cm vss vss sg13_lv_nmos w=48u l=0.13u ng=16
XMC2 sq_dummy rf_cm vss vss sg13_lv_nmos w=48u l=0.13u ng=16
XMD1 sq_dummy rf_cm vss vss sg13_lv_nmos w=48u l=0.13u ng=16
XMD2 sq_dummy rf_cm vss vss sg13_lv_nmos w=48u l=0.13u ng=16
XME vss vss vss vss sg13_lv_nmos w=12u l=0.13u ng=4
XMF vss vss vss vss sg13_lv_nmos w=3u l=0.18u ng=2
.ends
