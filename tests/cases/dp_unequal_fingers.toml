# a pair whose devices differ in finger count
name = "dp_unequal_fingers"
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
fingers = 12
size = "pair"

[device.B]
kind = "nmos"
gate = "in_n"
drain = "out_p"
source = "tail"
fingers = 8
size = "pair"

[ring]
net = "vss"
