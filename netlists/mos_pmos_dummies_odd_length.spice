* mos_pmos_dummies_odd_length, written by birch_lattice.devices.examples
.subckt mos_pmos_dummies_odd_length D G S B
XM1 D G S B sg13_lv_pmos w=46.97u l=0.655u ng=7
XMDS S B S B sg13_lv_pmos w=6.71u l=0.655u ng=1
XMDD D B D B sg13_lv_pmos w=6.71u l=0.655u ng=1
.ends mos_pmos_dummies_odd_length
