# the quad of guard_ring_sqr_pmos.spice with the p-channel device in the same group
[sqr]
groups = [
    {name = "quad", devices = ["XMA1", "XMA2", "XMB1", "XMB2", "XMC1", "XMC2", "XMD1", "XMD2", "XME", "XMP"]},
]
