# two 2-finger devices on one source, for the synthetic arrays of the centroid tests
name = "pair"
pattern = "ABBA"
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

[match.pair]
a = ["A"]
b = ["B"]
