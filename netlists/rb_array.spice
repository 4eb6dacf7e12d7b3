* rb_array, written by birch_lattice.npath.block
.subckt rb_array BB_IP BB_QP BB_IN BB_QN P1_C1 P1_C2 P1_C3 P1_C4 P2_C1 P2_C2 P2_C3 P2_C4 VSS
XR1_1 P1_C1 BB_IP VSS rppd w=4u l=10.67u b=0
XR2_1 P2_C1 BB_IP VSS rppd w=4u l=10.67u b=0
XR1_2 P1_C2 BB_QP VSS rppd w=4u l=10.67u b=0
XR2_2 P2_C2 BB_QP VSS rppd w=4u l=10.67u b=0
XR1_3 P1_C3 BB_IN VSS rppd w=4u l=10.67u b=0
XR2_3 P2_C3 BB_IN VSS rppd w=4u l=10.67u b=0
XR1_4 P1_C4 BB_QN VSS rppd w=4u l=10.67u b=0
XR2_4 P2_C4 BB_QN VSS rppd w=4u l=10.67u b=0
XRDUMMY_1 VSS VSS VSS rppd w=4u l=10.67u b=0
XRDUMMY_2 VSS VSS VSS rppd w=4u l=10.67u b=0
XRDUMMY_3 VSS VSS VSS rppd w=4u l=10.67u b=0
XRDUMMY_4 VSS VSS VSS rppd w=4u l=10.67u b=0
.ends rb_array
