# the squarer quad in its first order, named by schematic instance
[sqr]
groups = [
    {name = "quad", devices = ["XMA1", "XMA2", "XMB1", "XMB2", "XMC1", "XMC2", "XMD1", "XMD2", "XME"]},
]
