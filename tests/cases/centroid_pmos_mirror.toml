# p-channel mirror in two rows whose units are not spread symmetrically within a row, for
# the count of gate positions in the centroid tests
name = "pmos_mirror"
structure = "mirror"
rows = 2
unit = 2
dummies = 2
body = "vdd"
reference = "R"

[device.R]
kind = "pmos"
gate = "ref"
drain = "ref"
source = "vdd"
fingers = 12
size = "unit"

[device.O]
kind = "pmos"
gate = "ref"
drain = "out"
source = "vdd"
fingers = 4
size = "unit"

[ring]
net = "vdd"
