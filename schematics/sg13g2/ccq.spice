* cross-coupled quad

* 24 um / 0.13 um a device in 2 um fingers, less than half of the generator's 56 um
* quad, which is not drawn yet; every device written as the four units that the rows
* place apart, two in each row; the end dummies continue tail_a in the first row and
* tail_b in the second
.subckt ccq lo_p lo_n tail_a tail_b out_p out_n vss
XMA1 out_p lo_p tail_a vss sg13_lv_nmos w=6u l=0.13u ng=3
XMA2 out_p lo_p tail_a vss sg13_lv_nmos w=6u l=0.13u ng=3
XMA3 out_p lo_p tail_a vss sg13_lv_nmos w=6u l=0.13u ng=3
XMA4 out_p lo_p tail_a vss sg13_lv_nmos w=6u l=0.13u ng=3
XMB1 out_n lo_n tail_a vss sg13_lv_nmos w=6u l=0.13u ng=3
XMB2 out_n lo_n tail_a vss sg13_lv_nmos w=6u l=0.13u ng=3
XMB3 out_n lo_n tail_a vss sg13_lv_nmos w=6u l=0.13u ng=3
XMB4 out_n lo_n tail_a vss sg13_lv_nmos w=6u l=0.13u ng=3
XMC1 out_n lo_p tail_b vss sg13_lv_nmos w=6u l=0.13u ng=3
XMC2 out_n lo_p tail_b vss sg13_lv_nmos w=6u l=0.13u ng=3
XMC3 out_n lo_p tail_b vss sg13_lv_nmos w=6u l=0.13u ng=3
XMC4 out_n lo_p tail_b vss sg13_lv_nmos w=6u l=0.13u ng=3
XMD1 out_p lo_n tail_b vss sg13_lv_nmos w=6u l=0.13u ng=3
XMD2 out_p lo_n tail_b vss sg13_lv_nmos w=6u l=0.13u ng=3
XMD3 out_p lo_n tail_b vss sg13_lv_nmos w=6u l=0.13u ng=3
XMD4 out_p lo_n tail_b vss sg13_lv_nmos w=6u l=0.13u ng=3
XME1 tail_a vss tail_a vss sg13_lv_nmos w=8u l=0.13u ng=4
XME2 tail_b vss tail_b vss sg13_lv_nmos w=8u l=0.13u ng=4
.ends

