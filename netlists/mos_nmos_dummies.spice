* mos_nmos_dummies, written by birch_lattice.devices.examples
.subckt mos_nmos_dummies D G S B
XM1 D G S B sg13_lv_nmos w=1.5u l=0.5u ng=3
XMDS S B S B sg13_lv_nmos w=0.5u l=0.5u ng=1
XMDD D B D B sg13_lv_nmos w=0.5u l=0.5u ng=1
.ends mos_nmos_dummies
