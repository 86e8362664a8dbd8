[sqr.squarer]
finger_width = 0.419
length = 0.15
