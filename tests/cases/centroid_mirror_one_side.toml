# the units of centroid_mirror.toml with the reference at the left end of the row, drawn
# as a quad because the mirror's own pattern check refuses an output all to one side
name = "mirror"
pattern = "ROOOOOOOOOOOOOOOOOOOOOOOOOOOOOOOOOOOOOOOO"
dummies = 2
body = "vss"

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
fingers = 2
size = "unit"

[ring]
net = "vss"
