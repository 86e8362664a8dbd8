# the quad of guard_ring_sqr_pmos.spice and its p-channel device, each in a ring of its own
[sqr]
groups = [
    {name = "quad", devices = ["XMA1", "XMA2", "XMB1", "XMB2", "XMC1", "XMC2", "XMD1", "XMD2", "XME"]},
    {name = "load", devices = ["XMP"]},
]
