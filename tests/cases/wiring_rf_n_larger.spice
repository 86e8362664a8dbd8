* matched pair with more wiring on rf_n
C1 rf_n vss 20f
C2 rf_n rf_cm 3f
C3 rf_n rf_p 5f
C4 rf_p vss 15f
C5 rf_cm vss 7f
