* values with the femto suffix
C1 rf_p vss 10f
C2 rf_n vss 20f
C3 rf_p rf_n 5f
