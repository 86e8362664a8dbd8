# the main pair and the dummy pair of guard_ring_sqr_pairs.spice, each in a ring of its own
[sqr]
groups = [
    {name = "main", devices = ["XMA1", "XMA2", "XMB1", "XMB2"]},
    {name = "dummy", devices = ["XMC1", "XMC2", "XMD1", "XMD2"]},
]
