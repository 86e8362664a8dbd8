# the quad of guard_ring_acbddbca.toml under a name that the rule prints as its own result line
[sqr]
groups = [
    {name = "gates", devices = ["XMA1", "XMA2", "XMB1", "XMB2", "XMC1", "XMC2", "XMD1", "XMD2", "XME"]},
]
