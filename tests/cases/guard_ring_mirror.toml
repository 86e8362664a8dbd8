# the p-channel mirror of guard_ring_mirror.spice, in an n-well tap ring of its own
[mirror]
groups = [
    {name = "mirror", devices = ["XMP1", "XMP2"]},
]
