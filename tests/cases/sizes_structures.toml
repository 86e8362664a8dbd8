[mirror_small.unit]
finger_width = 2.0
length = 0.5

[mirror_pmos.unit]
finger_width = 2.0
length = 0.5

[mirror_pmos_no_well.unit]
finger_width = 2.0
length = 0.5

[mirror_two_odd.unit]
finger_width = 2.0
length = 0.5

[mirror_two_odd_reversed.unit]
finger_width = 2.0
length = 0.5

[mirror_rows_odd.unit]
finger_width = 2.0
length = 0.5

[mirror_not_diode.unit]
finger_width = 2.0
length = 0.5

[dp_unequal_size.pair]
finger_width = 1.0
length = 0.2

[dp_unequal_size.other]
finger_width = 1.0
length = 0.2

[dp_unequal_fingers.pair]
finger_width = 1.0
length = 0.2

[dp_tail.pair]
finger_width = 1.0
length = 0.2
