* values with suffix and unit
C1 rf_p vss 10fF
C2 rf_n vss 20FF
C3 rf_p rf_n 5fF
