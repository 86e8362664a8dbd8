# the mirror group's sets are device names, not lists of them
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
fingers = 4
size = "unit"

[mirror.pair]
a = "A"
b = "B"
