* bias, written by birch_lattice.npath.block
.subckt bias IBIAS VBP VBN VDD VSS
XM1 VBN VBN VSS VSS sg13_lv_nmos w=25u l=0.5u ng=5
XM2 IBIAS IBIAS VBN VSS sg13_lv_nmos w=30u l=0.13u ng=6
XM3 CASCODE VBN VSS VSS sg13_lv_nmos w=25u l=0.5u ng=5
XM4 VBP IBIAS CASCODE VSS sg13_lv_nmos w=10u l=0.13u ng=2
XM5 VBP VBP VDD VDD sg13_lv_pmos w=25u l=0.5u ng=5
.ends bias
