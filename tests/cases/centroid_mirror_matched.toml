# the devices of centroid_mirror.toml declared as an equal matched pair, so that the mirror
# layout is held to the rules of a matched group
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
ref = ["R"]
out = ["O"]
