* bench replica of one squarer device, its two units as in schematics/sg13g2/ctg.spice
.subckt squarer_unit d g s b
XM1 d g s b sg13_lv_nmos w=48u l=0.13u ng=16
XM2 d g s b sg13_lv_nmos w=48u l=0.13u ng=16
.ends
