* mos_nmos_both, written by birch_lattice.devices.examples
.subckt mos_nmos_both D G S B
XM1 D G S B sg13_lv_nmos w=1.2u l=0.2u ng=2
.ends mos_nmos_both
