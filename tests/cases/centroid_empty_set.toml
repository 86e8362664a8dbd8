# the pair matched against a device C that the synthetic arrays never draw
name = "pair"
pattern = "ABCCBA"
dummies = 2
body = "vss"

[device.A]
kind = "nmos"
gate = "ga"
drain = "da"
source = "s"
fingers = 2
size = "unit"

[device.B]
kind = "nmos"
gate = "gb"
drain = "db"
source = "s"
fingers = 2
size = "unit"

[device.C]
kind = "nmos"
gate = "gc"
drain = "dc"
source = "s"
fingers = 2
size = "unit"

[match.pair]
a = ["A"]
c = ["C"]
