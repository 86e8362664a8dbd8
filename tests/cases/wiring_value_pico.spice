* values with the pico suffix
C1 rf_p vss 0.01p
C2 rf_n vss 0.02p
C3 rf_p rf_n 0.005p
