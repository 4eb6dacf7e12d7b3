* gm_cell, written by birch_lattice.npath.block
.subckt gm_cell INP INN OUTP OUTN VBP VBN VDD VSS
XT1 SP VBP VDD VDD sg13_lv_pmos w=200u l=0.5u ng=40
XT2 SN VBP VDD VDD sg13_lv_pmos w=200u l=0.5u ng=40
XI1 OUTN INP SP VDD sg13_lv_pmos w=96u l=0.13u ng=24
XI2 OUTP INN SN VDD sg13_lv_pmos w=96u l=0.13u ng=24
XS1 OUTN VBN VSS VSS sg13_lv_nmos w=200u l=0.5u ng=40
XS2 OUTP VBN VSS VSS sg13_lv_nmos w=200u l=0.5u ng=40
XR1 SP SN VSS rppd w=2u l=2.43u b=0
.ends gm_cell
