# the squarer quad in its first order, whose main and dummy sets differ in second moment
name = "sqr"
pattern = "ACBDDBCA"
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
