* resistive extraction, rf_p in two pieces
R1 rf_p rf_p__1 12.5
C1 rf_p vss 6f
C2 rf_p__1 vss 4f
C3 rf_p rf_p__1 2f
C4 rf_n vss 20f
C5 rf_p__1 rf_n 5f
