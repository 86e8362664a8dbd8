# the outputs of mirror_two_odd listed in the other order
name = "mirror_two_odd_reversed"
structure = "mirror"
rows = 1
unit = 2
dummies = 2
body = "vss"
reference = "R"

[device.U]
kind = "nmos"
gate = "vg"
drain = "out2"
source = "vss"
fingers = 2
size = "unit"

[device.T]
kind = "nmos"
gate = "vg"
drain = "out"
source = "vss"
fingers = 6
size = "unit"

[device.R]
kind = "nmos"
gate = "vg"
drain = "vg"
source = "vss"
fingers = 4
size = "unit"

[ring]
net = "vss"
