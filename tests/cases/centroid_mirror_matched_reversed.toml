# centroid_mirror_matched.toml with its sets listed the other way round
name = "mirror"
pattern = "RO"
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

[match.pair]
out = ["O"]
ref = ["R"]
