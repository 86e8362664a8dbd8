# the p-channel twin of mirror_small
name = "mirror_pmos"
structure = "mirror"
rows = 1
unit = 2
dummies = 2
body = "vdd"
reference = "R"

[device.R]
kind = "pmos"
gate = "vg"
drain = "vg"
source = "vdd"
fingers = 2
size = "unit"

[device.T]
kind = "pmos"
gate = "vg"
drain = "out"
source = "vdd"
fingers = 80
size = "unit"

[ring]
net = "vdd"
