* matched pair with more wiring on rf_p
C1 rf_p vss 20f
C2 rf_p rf_cm 3f
C3 rf_p rf_n 5f
C4 rf_n vss 15f
C5 rf_cm vss 7f
