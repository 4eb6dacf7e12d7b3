* array_pair, written by birch_lattice.primitives.examples
.subckt array_pair A B VSS
XA_1 A VSS cap_cmim w=7.4u l=7.4u
XA_2 A VSS cap_cmim w=7.4u l=7.4u
XA_3 A VSS cap_cmim w=7.4u l=7.4u
XA_4 A VSS cap_cmim w=7.4u l=7.4u
XB_1 B VSS cap_cmim w=7.4u l=7.4u
XB_2 B VSS cap_cmim w=7.4u l=7.4u
XB_3 B VSS cap_cmim w=7.4u l=7.4u
XB_4 B VSS cap_cmim w=7.4u l=7.4u
XDUMMY_1 VSS VSS cap_cmim w=7.4u l=7.4u
XDUMMY_2 VSS VSS cap_cmim w=7.4u l=7.4u
XDUMMY_3 VSS VSS cap_cmim w=7.4u l=7.4u
XDUMMY_4 VSS VSS cap_cmim w=7.4u l=7.4u
XDUMMY_5 VSS VSS cap_cmim w=7.4u l=7.4u
XDUMMY_6 VSS VSS cap_cmim w=7.4u l=7.4u
XDUMMY_7 VSS VSS cap_cmim w=7.4u l=7.4u
XDUMMY_8 VSS VSS cap_cmim w=7.4u l=7.4u
XDUMMY_9 VSS VSS cap_cmim w=7.4u l=7.4u
XDUMMY_10 VSS VSS cap_cmim w=7.4u l=7.4u
XDUMMY_11 VSS VSS cap_cmim w=7.4u l=7.4u
XDUMMY_12 VSS VSS cap_cmim w=7.4u l=7.4u
XDUMMY_13 VSS VSS cap_cmim w=7.4u l=7.4u
XDUMMY_14 VSS VSS cap_cmim w=7.4u l=7.4u
XDUMMY_15 VSS VSS cap_cmim w=7.4u l=7.4u
XDUMMY_16 VSS VSS cap_cmim w=7.4u l=7.4u
.ends array_pair
