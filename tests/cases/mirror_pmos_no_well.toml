# p-channel devices with no well net
name = "mirror_pmos_no_well"
structure = "mirror"
rows = 1
unit = 2
dummies = 2
reference = "R"

[device.R]
kind = "pmos"
gate = "vg"
drain = "vg"
source = "vss"
fingers = 2
size = "unit"

[device.T]
kind = "pmos"
gate = "vg"
drain = "out"
source = "vss"
fingers = 80
size = "unit"

