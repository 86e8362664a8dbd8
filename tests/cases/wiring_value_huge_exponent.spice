* an exponent far past any capacitance
C1 rf_p vss 90f
C2 rf_p rf_n 10f
C3 rf_n vss 1e99999999999
