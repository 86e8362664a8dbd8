# a pair whose devices are of different sizes
name = "dp_unequal_size"
structure = "dp"
rows = 1
unit = 4
dummies = 2
body = "vss"
pair = ["A", "B"]

[device.A]
kind = "nmos"
gate = "in_p"
drain = "out_n"
source = "tail"
fingers = 8
size = "pair"

[device.B]
kind = "nmos"
gate = "in_n"
drain = "out_p"
source = "tail"
fingers = 8
size = "other"

[ring]
net = "vss"
