* bench replica of one squarer device, the size of XMA in schematics/sg13g2/ctg.spice
.subckt squarer_unit d g s b
XM d g s b sg13_lv_nmos w=96u l=0.13u ng=32
.ends
