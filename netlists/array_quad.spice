* array_quad, written by birch_lattice.primitives.examples
.subckt array_quad A1 A2 B1 B2 VSS
XA1_1 A1 VSS cap_cmim w=13.005u l=13.005u
XA1_2 A1 VSS cap_cmim w=13.005u l=13.005u
XA1_3 A1 VSS cap_cmim w=13.005u l=13.005u
XA1_4 A1 VSS cap_cmim w=13.005u l=13.005u
XA2_1 A2 VSS cap_cmim w=13.005u l=13.005u
XA2_2 A2 VSS cap_cmim w=13.005u l=13.005u
XA2_3 A2 VSS cap_cmim w=13.005u l=13.005u
XA2_4 A2 VSS cap_cmim w=13.005u l=13.005u
XB1_1 B1 VSS cap_cmim w=13.005u l=13.005u
XB1_2 B1 VSS cap_cmim w=13.005u l=13.005u
XB1_3 B1 VSS cap_cmim w=13.005u l=13.005u
XB1_4 B1 VSS cap_cmim w=13.005u l=13.005u
XB2_1 B2 VSS cap_cmim w=13.005u l=13.005u
XB2_2 B2 VSS cap_cmim w=13.005u l=13.005u
XB2_3 B2 VSS cap_cmim w=13.005u l=13.005u
XB2_4 B2 VSS cap_cmim w=13.005u l=13.005u
XDUMMY_1 VSS VSS cap_cmim w=13.005u l=13.005u
XDUMMY_2 VSS VSS cap_cmim w=13.005u l=13.005u
XDUMMY_3 VSS VSS cap_cmim w=13.005u l=13.005u
XDUMMY_4 VSS VSS cap_cmim w=13.005u l=13.005u
XDUMMY_5 VSS VSS cap_cmim w=13.005u l=13.005u
XDUMMY_6 VSS VSS cap_cmim w=13.005u l=13.005u
XDUMMY_7 VSS VSS cap_cmim w=13.005u l=13.005u
XDUMMY_8 VSS VSS cap_cmim w=13.005u l=13.005u
XDUMMY_9 VSS VSS cap_cmim w=13.005u l=13.005u
XDUMMY_10 VSS VSS cap_cmim w=13.005u l=13.005u
XDUMMY_11 VSS VSS cap_cmim w=13.005u l=13.005u
XDUMMY_12 VSS VSS cap_cmim w=13.005u l=13.005u
XDUMMY_13 VSS VSS cap_cmim w=13.005u l=13.005u
XDUMMY_14 VSS VSS cap_cmim w=13.005u l=13.005u
XDUMMY_15 VSS VSS cap_cmim w=13.005u l=13.005u
XDUMMY_16 VSS VSS cap_cmim w=13.005u l=13.005u
XDUMMY_17 VSS VSS cap_cmim w=13.005u l=13.005u
XDUMMY_18 VSS VSS cap_cmim w=13.005u l=13.005u
XDUMMY_19 VSS VSS cap_cmim w=13.005u l=13.005u
XDUMMY_20 VSS VSS cap_cmim w=13.005u l=13.005u
.ends array_quad
