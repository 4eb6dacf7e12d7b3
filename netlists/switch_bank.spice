* switch_bank, written by birch_lattice.npath.block
.subckt switch_bank C1 C2 C3 C4 LO1 LO2 LO3 LO4 RF VSS
XM1 RF LO1 C1 VSS sg13_lv_nmos w=4.8u l=0.13u ng=2
XM2 RF LO2 C2 VSS sg13_lv_nmos w=4.8u l=0.13u ng=2
XM3 RF LO3 C3 VSS sg13_lv_nmos w=4.8u l=0.13u ng=2
XM4 RF LO4 C4 VSS sg13_lv_nmos w=4.8u l=0.13u ng=2
.ends switch_bank
