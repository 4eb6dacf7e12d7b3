* route_four, written by birch_lattice.primitives.examples
.subckt route_four LO D1 S1 D2 S2 D3 S3 D4 S4 VSS
XM1 D1 LO S1 VSS sg13_lv_nmos w=2u l=0.13u ng=2
XM2 D2 LO S2 VSS sg13_lv_nmos w=2u l=0.13u ng=2
XM3 D3 LO S3 VSS sg13_lv_nmos w=2u l=0.13u ng=2
XM4 D4 LO S4 VSS sg13_lv_nmos w=2u l=0.13u ng=2
.ends route_four
