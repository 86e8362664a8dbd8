# an output of 40 units around a reference of one, in one row
name = "mirror_small"
structure = "mirror"
rows = 1
unit = 2
dummies = 2
body = "vss"
reference = "R"

[device.R]
kind = "nmos"
gate = "vg"
drain = "vg"
source = "vss"
fingers = 2
size = "unit"

[device.T]
kind = "nmos"
gate = "vg"
drain = "out"
source = "vss"
fingers = 80
size = "unit"

[ring]
net = "vss"
