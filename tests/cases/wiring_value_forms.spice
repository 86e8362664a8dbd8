* subcircuit, continuations, comments, devices and a parameter value
.subckt sqr rf_p rf_n
+ rf_cm vss
X0 vss rf_p sq_main vss sg13_lv_nmos w=3u l=0.13u
M1 vss rf_n sq_main vss nmos w=3u l=0.13u
* a comment between the parts of a line
C1 rf_p vss
+ 6f $ gate wiring
C1b RF_P VSS 4e-15
C2 rf_n vss c = 0.02p
C3 rf_p rf_n C=5F
C4 rf_p rf_p 3f
.ends sqr
.end
C5 rf_p vss 1p
