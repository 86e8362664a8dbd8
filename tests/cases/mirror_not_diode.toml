# a reference whose gate is not its drain
name = "mirror_not_diode"
structure = "mirror"
rows = 1
unit = 2
dummies = 2
body = "vss"
reference = "R"

[device.R]
kind = "nmos"
gate = "vg"
drain = "vr"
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
