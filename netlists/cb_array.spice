* cb_array, written by birch_lattice.npath.block
.subckt cb_array P1_C1 P1_C2 P1_C3 P1_C4 P2_C1 P2_C2 P2_C3 P2_C4 VSS
XP1_C1_1 P1_C1 VSS cap_cmim w=19.04u l=19.04u
XP1_C1_2 P1_C1 VSS cap_cmim w=19.04u l=19.04u
XP1_C1_3 P1_C1 VSS cap_cmim w=19.04u l=19.04u
XP1_C1_4 P1_C1 VSS cap_cmim w=19.04u l=19.04u
XP1_C1_5 P1_C1 VSS cap_cmim w=19.04u l=19.04u
XP1_C1_6 P1_C1 VSS cap_cmim w=19.04u l=19.04u
XP1_C1_7 P1_C1 VSS cap_cmim w=19.04u l=19.04u
XP1_C1_8 P1_C1 VSS cap_cmim w=19.04u l=19.04u
XP1_C2_1 P1_C2 VSS cap_cmim w=19.04u l=19.04u
XP1_C2_2 P1_C2 VSS cap_cmim w=19.04u l=19.04u
XP1_C2_3 P1_C2 VSS cap_cmim w=19.04u l=19.04u
XP1_C2_4 P1_C2 VSS cap_cmim w=19.04u l=19.04u
XP1_C2_5 P1_C2 VSS cap_cmim w=19.04u l=19.04u
XP1_C2_6 P1_C2 VSS cap_cmim w=19.04u l=19.04u
XP1_C2_7 P1_C2 VSS cap_cmim w=19.04u l=19.04u
XP1_C2_8 P1_C2 VSS cap_cmim w=19.04u l=19.04u
XP1_C3_1 P1_C3 VSS cap_cmim w=19.04u l=19.04u
XP1_C3_2 P1_C3 VSS cap_cmim w=19.04u l=19.04u
XP1_C3_3 P1_C3 VSS cap_cmim w=19.04u l=19.04u
XP1_C3_4 P1_C3 VSS cap_cmim w=19.04u l=19.04u
XP1_C3_5 P1_C3 VSS cap_cmim w=19.04u l=19.04u
XP1_C3_6 P1_C3 VSS cap_cmim w=19.04u l=19.04u
XP1_C3_7 P1_C3 VSS cap_cmim w=19.04u l=19.04u
XP1_C3_8 P1_C3 VSS cap_cmim w=19.04u l=19.04u
XP1_C4_1 P1_C4 VSS cap_cmim w=19.04u l=19.04u
XP1_C4_2 P1_C4 VSS cap_cmim w=19.04u l=19.04u
XP1_C4_3 P1_C4 VSS cap_cmim w=19.04u l=19.04u
XP1_C4_4 P1_C4 VSS cap_cmim w=19.04u l=19.04u
XP1_C4_5 P1_C4 VSS cap_cmim w=19.04u l=19.04u
XP1_C4_6 P1_C4 VSS cap_cmim w=19.04u l=19.04u
XP1_C4_7 P1_C4 VSS cap_cmim w=19.04u l=19.04u
XP1_C4_8 P1_C4 VSS cap_cmim w=19.04u l=19.04u
XP2_C1_1 P2_C1 VSS cap_cmim w=19.04u l=19.04u
XP2_C1_2 P2_C1 VSS cap_cmim w=19.04u l=19.04u
XP2_C1_3 P2_C1 VSS cap_cmim w=19.04u l=19.04u
XP2_C1_4 P2_C1 VSS cap_cmim w=19.04u l=19.04u
XP2_C1_5 P2_C1 VSS cap_cmim w=19.04u l=19.04u
XP2_C1_6 P2_C1 VSS cap_cmim w=19.04u l=19.04u
XP2_C1_7 P2_C1 VSS cap_cmim w=19.04u l=19.04u
XP2_C1_8 P2_C1 VSS cap_cmim w=19.04u l=19.04u
XP2_C2_1 P2_C2 VSS cap_cmim w=19.04u l=19.04u
XP2_C2_2 P2_C2 VSS cap_cmim w=19.04u l=19.04u
XP2_C2_3 P2_C2 VSS cap_cmim w=19.04u l=19.04u
XP2_C2_4 P2_C2 VSS cap_cmim w=19.04u l=19.04u
XP2_C2_5 P2_C2 VSS cap_cmim w=19.04u l=19.04u
XP2_C2_6 P2_C2 VSS cap_cmim w=19.04u l=19.04u
XP2_C2_7 P2_C2 VSS cap_cmim w=19.04u l=19.04u
XP2_C2_8 P2_C2 VSS cap_cmim w=19.04u l=19.04u
XP2_C3_1 P2_C3 VSS cap_cmim w=19.04u l=19.04u
XP2_C3_2 P2_C3 VSS cap_cmim w=19.04u l=19.04u
XP2_C3_3 P2_C3 VSS cap_cmim w=19.04u l=19.04u
XP2_C3_4 P2_C3 VSS cap_cmim w=19.04u l=19.04u
XP2_C3_5 P2_C3 VSS cap_cmim w=19.04u l=19.04u
XP2_C3_6 P2_C3 VSS cap_cmim w=19.04u l=19.04u
XP2_C3_7 P2_C3 VSS cap_cmim w=19.04u l=19.04u
XP2_C3_8 P2_C3 VSS cap_cmim w=19.04u l=19.04u
XP2_C4_1 P2_C4 VSS cap_cmim w=19.04u l=19.04u
XP2_C4_2 P2_C4 VSS cap_cmim w=19.04u l=19.04u
XP2_C4_3 P2_C4 VSS cap_cmim w=19.04u l=19.04u
XP2_C4_4 P2_C4 VSS cap_cmim w=19.04u l=19.04u
XP2_C4_5 P2_C4 VSS cap_cmim w=19.04u l=19.04u
XP2_C4_6 P2_C4 VSS cap_cmim w=19.04u l=19.04u
XP2_C4_7 P2_C4 VSS cap_cmim w=19.04u l=19.04u
XP2_C4_8 P2_C4 VSS cap_cmim w=19.04u l=19.04u
XDUMMY_1 VSS VSS cap_cmim w=19.04u l=19.04u
XDUMMY_2 VSS VSS cap_cmim w=19.04u l=19.04u
XDUMMY_3 VSS VSS cap_cmim w=19.04u l=19.04u
XDUMMY_4 VSS VSS cap_cmim w=19.04u l=19.04u
XDUMMY_5 VSS VSS cap_cmim w=19.04u l=19.04u
XDUMMY_6 VSS VSS cap_cmim w=19.04u l=19.04u
XDUMMY_7 VSS VSS cap_cmim w=19.04u l=19.04u
XDUMMY_8 VSS VSS cap_cmim w=19.04u l=19.04u
XDUMMY_9 VSS VSS cap_cmim w=19.04u l=19.04u
XDUMMY_10 VSS VSS cap_cmim w=19.04u l=19.04u
XDUMMY_11 VSS VSS cap_cmim w=19.04u l=19.04u
XDUMMY_12 VSS VSS cap_cmim w=19.04u l=19.04u
XDUMMY_13 VSS VSS cap_cmim w=19.04u l=19.04u
XDUMMY_14 VSS VSS cap_cmim w=19.04u l=19.04u
XDUMMY_15 VSS VSS cap_cmim w=19.04u l=19.04u
XDUMMY_16 VSS VSS cap_cmim w=19.04u l=19.04u
XDUMMY_17 VSS VSS cap_cmim w=19.04u l=19.04u
XDUMMY_18 VSS VSS cap_cmim w=19.04u l=19.04u
XDUMMY_19 VSS VSS cap_cmim w=19.04u l=19.04u
XDUMMY_20 VSS VSS cap_cmim w=19.04u l=19.04u
XDUMMY_21 VSS VSS cap_cmim w=19.04u l=19.04u
XDUMMY_22 VSS VSS cap_cmim w=19.04u l=19.04u
XDUMMY_23 VSS VSS cap_cmim w=19.04u l=19.04u
XDUMMY_24 VSS VSS cap_cmim w=19.04u l=19.04u
XDUMMY_25 VSS VSS cap_cmim w=19.04u l=19.04u
XDUMMY_26 VSS VSS cap_cmim w=19.04u l=19.04u
XDUMMY_27 VSS VSS cap_cmim w=19.04u l=19.04u
XDUMMY_28 VSS VSS cap_cmim w=19.04u l=19.04u
XDUMMY_29 VSS VSS cap_cmim w=19.04u l=19.04u
XDUMMY_30 VSS VSS cap_cmim w=19.04u l=19.04u
XDUMMY_31 VSS VSS cap_cmim w=19.04u l=19.04u
XDUMMY_32 VSS VSS cap_cmim w=19.04u l=19.04u
XDUMMY_33 VSS VSS cap_cmim w=19.04u l=19.04u
XDUMMY_34 VSS VSS cap_cmim w=19.04u l=19.04u
XDUMMY_35 VSS VSS cap_cmim w=19.04u l=19.04u
XDUMMY_36 VSS VSS cap_cmim w=19.04u l=19.04u
.ends cb_array
