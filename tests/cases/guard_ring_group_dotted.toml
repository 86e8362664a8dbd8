# the quad of guard_ring_acbddbca.toml under a name that reads as the gate count line of a group quad
[sqr]
groups = [
    {name = "quad.gates", devices = ["XMA1", "XMA2", "XMB1", "XMB2", "XMC1", "XMC2", "XMD1", "XMD2", "XME"]},
]
