# squarer and dummy squarer in one common-centroid row
name = "sqr"
pattern = "ACBCCBCA"
dummies = 2
body = "vss"

[device.A]
kind = "nmos"
gate = "rf_p"
drain = "sq_main"
source = "vss"
fingers = 16
size = "squarer"

[device.B]
kind = "nmos"
gate = "rf_n"
drain = "sq_main"
source = "vss"
fingers = 16
size = "squarer"

[device.C]
kind = "nmos"
gate = "rf_cm"
drain = "sq_dummy"
source = "vss"
fingers = 16
size = "squarer"

[device.D]
kind = "nmos"
gate = "rf_cm"
drain = "sq_dummy"
source = "vss"
fingers = 16
size = "squarer"

[match.squarer]
main = ["A", "B"]
dummy = ["C", "D"]

[ring]
net = "vss"
