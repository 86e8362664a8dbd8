* rf_n is in no capacitor
C1 rf_p vss 10f
C2 rf_p rf_cm 2f
C3 rf_cm vss 7f
