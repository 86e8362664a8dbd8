# the cross-coupled quad with a longer second row
name = "ccq"
pattern = "ADCB / BCDAADCB"
dummies = 2
body = "vss"

[device.A]
kind = "nmos"
gate = "lo_p"
drain = "out_p"
source = "tail_a"
fingers = 3
size = "switch"

[device.B]
kind = "nmos"
gate = "lo_n"
drain = "out_n"
source = "tail_a"
fingers = 3
size = "switch"

[device.C]
kind = "nmos"
gate = "lo_p"
drain = "out_n"
source = "tail_b"
fingers = 3
size = "switch"

[device.D]
kind = "nmos"
gate = "lo_n"
drain = "out_p"
source = "tail_b"
fingers = 3
size = "switch"

[match.outputs]
out_p = ["A", "D"]
out_n = ["B", "C"]

[match.inputs]
lo_p = ["A", "C"]
lo_n = ["B", "D"]

[ring]
net = "vss"
