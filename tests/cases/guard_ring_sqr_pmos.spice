* squarer and dummy squarer quad

.subckt sqr rf_p rf_n rf_cm sq_main sq_dummy vss
XMA sq_main rf_p vss vss sg13_lv_nmos w=24u l=0.18u ng=8
XMB sq_main rf_n vss vss sg13_lv_nmos w=24u l=0.18u ng=8
XMC sq_dummy rf_cm vss vss sg13_lv_nmos w=24u l=0.18u ng=8
XMD sq_dummy rf_cm vss vss sg13_lv_nmos w=24u l=0.18u ng=8
XME vss vss vss vss sg13_lv_nmos w=12u l=0.18u ng=4
XMP vss vss vss vdd sg13_lv_pmos w=3u l=0.18u ng=2
.ends
