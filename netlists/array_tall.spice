* array_tall, written by birch_lattice.primitives.examples
.subckt array_tall A1 A2 A3 B1 B2 B3 VSS
XA1_1 A1 VSS cap_cmim w=9u l=9u
XA1_2 A1 VSS cap_cmim w=9u l=9u
XA2_1 A2 VSS cap_cmim w=9u l=9u
XA2_2 A2 VSS cap_cmim w=9u l=9u
XA3_1 A3 VSS cap_cmim w=9u l=9u
XA3_2 A3 VSS cap_cmim w=9u l=9u
XB1_1 B1 VSS cap_cmim w=9u l=9u
XB1_2 B1 VSS cap_cmim w=9u l=9u
XB2_1 B2 VSS cap_cmim w=9u l=9u
XB2_2 B2 VSS cap_cmim w=9u l=9u
XB3_1 B3 VSS cap_cmim w=9u l=9u
XB3_2 B3 VSS cap_cmim w=9u l=9u
XDUMMY_1 VSS VSS cap_cmim w=9u l=9u
XDUMMY_2 VSS VSS cap_cmim w=9u l=9u
XDUMMY_3 VSS VSS cap_cmim w=9u l=9u
XDUMMY_4 VSS VSS cap_cmim w=9u l=9u
XDUMMY_5 VSS VSS cap_cmim w=9u l=9u
XDUMMY_6 VSS VSS cap_cmim w=9u l=9u
XDUMMY_7 VSS VSS cap_cmim w=9u l=9u
XDUMMY_8 VSS VSS cap_cmim w=9u l=9u
XDUMMY_9 VSS VSS cap_cmim w=9u l=9u
XDUMMY_10 VSS VSS cap_cmim w=9u l=9u
XDUMMY_11 VSS VSS cap_cmim w=9u l=9u
XDUMMY_12 VSS VSS cap_cmim w=9u l=9u
XDUMMY_13 VSS VSS cap_cmim w=9u l=9u
XDUMMY_14 VSS VSS cap_cmim w=9u l=9u
XDUMMY_15 VSS VSS cap_cmim w=9u l=9u
XDUMMY_16 VSS VSS cap_cmim w=9u l=9u
XDUMMY_17 VSS VSS cap_cmim w=9u l=9u
XDUMMY_18 VSS VSS cap_cmim w=9u l=9u
XDUMMY_19 VSS VSS cap_cmim w=9u l=9u
XDUMMY_20 VSS VSS cap_cmim w=9u l=9u
.ends array_tall
