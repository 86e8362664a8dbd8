# sizes of the centroid test structures, on the grid and above the minimum of both kits
[mirror.unit]
finger_width = 1.0
length = 0.15

[pmos_mirror.unit]
finger_width = 1.0
length = 0.15
