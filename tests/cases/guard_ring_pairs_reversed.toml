# the groups of guard_ring_pairs.toml listed in the other order
[sqr]
groups = [
    {name = "dummy", devices = ["XMC1", "XMC2", "XMD1", "XMD2"]},
    {name = "main", devices = ["XMA1", "XMA2", "XMB1", "XMB2"]},
]
