* mos_nmos_top, written by birch_lattice.devices.examples
.subckt mos_nmos_top D G S B
XM1 D G S B sg13_lv_nmos w=4u l=0.13u ng=4
.ends mos_nmos_top
