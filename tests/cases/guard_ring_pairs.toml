# the main pair and the dummy pair of sqr_pairs.spice, each in a ring of its own
[sqr]
groups = [
    {name = "main", devices = ["XMA", "XMB"]},
    {name = "dummy", devices = ["XMC", "XMD"]},
]
