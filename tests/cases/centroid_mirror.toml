# an output of 40 units of 2 fingers about a reference of one unit, in one row
name = "mirror"
structure = "mirror"
rows = 1
unit = 2
dummies = 2
body = "vss"
reference = "R"

[device.R]
kind = "nmos"
gate = "ref"
drain = "ref"
source = "vss"
fingers = 2
size = "unit"

[device.O]
kind = "nmos"
gate = "ref"
drain = "out"
source = "vss"
fingers = 80
size = "unit"

[ring]
net = "vss"

[mirror.mirror]
ref = ["R"]
out = ["O"]
