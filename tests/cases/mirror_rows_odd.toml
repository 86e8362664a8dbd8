# an output of an odd count of units in two rows
name = "mirror_rows_odd"
structure = "mirror"
rows = 2
unit = 2
dummies = 2
body = "vss"
reference = "R"

[device.R]
kind = "nmos"
gate = "vg"
drain = "vg"
source = "vss"
fingers = 4
size = "unit"

[device.T]
kind = "nmos"
gate = "vg"
drain = "out"
source = "vss"
fingers = 6
size = "unit"

[device.U]
kind = "nmos"
gate = "vg"
drain = "out2"
source = "vss"
fingers = 4
size = "unit"

[ring]
net = "vss"
