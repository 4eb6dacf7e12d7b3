* mos_pmos_dummies, written by birch_lattice.devices.examples
.subckt mos_pmos_dummies D G S B
XM1 D G S B sg13_lv_pmos w=0.6u l=0.13u ng=2
XMD S B S B sg13_lv_pmos w=0.6u l=0.13u ng=2
.ends mos_pmos_dummies
