[sqr.squarer]
finger_width = 3.0
length = 0.15
