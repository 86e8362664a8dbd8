* rf_n carries 2.004 % more wiring than rf_p
C1 rf_p vss 90f
C2 rf_p rf_n 10f
C3 rf_n vss 92.004f
