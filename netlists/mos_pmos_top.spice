* mos_pmos_top, written by birch_lattice.devices.examples
.subckt mos_pmos_top D G S B
XM1 D G S B sg13_lv_pmos w=2u l=0.13u ng=1
.ends mos_pmos_top
