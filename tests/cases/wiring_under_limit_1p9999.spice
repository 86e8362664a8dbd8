* rf_n carries 1.9999 % more wiring than rf_p
C1 rf_p vss 90f
C2 rf_p rf_n 10f
C3 rf_n vss 91.9999f
