* mos_nmos_both_single, written by birch_lattice.devices.examples
.subckt mos_nmos_both_single D G S B
XM1 D G S B sg13_lv_nmos w=1u l=0.135u ng=1
.ends mos_nmos_both_single
