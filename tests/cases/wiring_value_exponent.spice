* values in farads
C1 rf_p vss 1.0e-14
C2 rf_n vss 2.0e-14
C3 rf_p rf_n 5.0e-15
