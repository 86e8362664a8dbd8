* rf_p carries 2.0001 % more wiring than rf_n
C1 rf_p vss 92.0001f
C2 rf_p rf_n 10f
C3 rf_n vss 90f
