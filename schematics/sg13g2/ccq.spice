* cross-coupled quad

* the generator's upper quad (24 um / 0.13 um a device), every device written as the two
* units that the rows place apart, one in each row; the end dummies continue tail_a
.subckt ccq lo_p lo_n tail_a tail_b out_p out_n vss
XMA1 out_p lo_p tail_a vss sg13_lv_nmos w=12u l=0.13u ng=3
XMA2 out_p lo_p tail_a vss sg13_lv_nmos w=12u l=0.13u ng=3
XMB1 out_n lo_n tail_a vss sg13_lv_nmos w=12u l=0.13u ng=3
XMB2 out_n lo_n tail_a vss sg13_lv_nmos w=12u l=0.13u ng=3
XMC1 out_n lo_p tail_b vss sg13_lv_nmos w=12u l=0.13u ng=3
XMC2 out_n lo_p tail_b vss sg13_lv_nmos w=12u l=0.13u ng=3
XMD1 out_p lo_n tail_b vss sg13_lv_nmos w=12u l=0.13u ng=3
XMD2 out_p lo_n tail_b vss sg13_lv_nmos w=12u l=0.13u ng=3
XME tail_a vss tail_a vss sg13_lv_nmos w=32u l=0.13u ng=8
.ends
