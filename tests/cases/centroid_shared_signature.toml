# A and B on the same nets in two sets of one group, so no gate can tell them apart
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
gate = "ga"
drain = "da"
source = "s"
fingers = 2
size = "unit"

[match.pair]
a = ["A"]
b = ["B"]
