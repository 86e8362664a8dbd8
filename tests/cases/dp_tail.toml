# a pair with its tail device at both row ends
name = "dp_tail"
structure = "dp"
rows = 2
unit = 4
dummies = 2
body = "vss"
pair = ["A", "B"]
tail = "T"

[device.A]
kind = "nmos"
gate = "in_p"
drain = "out_n"
source = "tail"
fingers = 8
size = "pair"

[device.B]
kind = "nmos"
gate = "in_n"
drain = "out_p"
source = "tail"
fingers = 8
size = "pair"

[device.T]
kind = "nmos"
gate = "vtail"
drain = "tail"
source = "vss"
fingers = 16
size = "pair"

[ring]
net = "vss"
