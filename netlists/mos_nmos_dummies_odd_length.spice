* mos_nmos_dummies_odd_length, written by birch_lattice.devices.examples
.subckt mos_nmos_dummies_odd_length D G S B
XM1 D G S B sg13_lv_nmos w=44.31u l=0.165u ng=6
XMD S B S B sg13_lv_nmos w=14.77u l=0.165u ng=2
.ends mos_nmos_dummies_odd_length
