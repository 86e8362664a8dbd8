[sqr.squarer]
finger_width = 0.149
length = 0.13
