* a capacitor value cut short
C1 rf_p vss 10f
C2 rf_n vss 1.0e-1x4
C3 rf_p rf_n 5f
