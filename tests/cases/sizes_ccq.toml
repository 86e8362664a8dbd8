[sqr.squarer]
finger_width = 3.0
length = 0.13

[ccq.switch]
finger_width = 1.0
length = 0.13
