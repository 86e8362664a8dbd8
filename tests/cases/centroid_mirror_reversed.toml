# centroid_mirror.toml with its sets listed the other way round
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
out = ["O"]
ref = ["R"]
