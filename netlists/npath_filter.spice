* npath_filter, written by birch_lattice.npath.block
.subckt switch_bank C1 C2 C3 C4 LO1 LO2 LO3 LO4 RF VSS
XM1 RF LO1 C1 VSS sg13_lv_nmos w=4.8u l=0.13u ng=2
XM2 RF LO2 C2 VSS sg13_lv_nmos w=4.8u l=0.13u ng=2
XM3 RF LO3 C3 VSS sg13_lv_nmos w=4.8u l=0.13u ng=2
XM4 RF LO4 C4 VSS sg13_lv_nmos w=4.8u l=0.13u ng=2
.ends switch_bank
.subckt gm_cell INP INN OUTP OUTN VBP VBN VDD VSS
XT1 SP VBP VDD VDD sg13_lv_pmos w=200u l=0.5u ng=40
XT2 SN VBP VDD VDD sg13_lv_pmos w=200u l=0.5u ng=40
XI1 OUTN INP SP VDD sg13_lv_pmos w=96u l=0.13u ng=24
XI2 OUTP INN SN VDD sg13_lv_pmos w=96u l=0.13u ng=24
XS1 OUTN VBN VSS VSS sg13_lv_nmos w=200u l=0.5u ng=40
XS2 OUTP VBN VSS VSS sg13_lv_nmos w=200u l=0.5u ng=40
XR1 SP SN VSS rppd w=2u l=2.43u b=0
.ends gm_cell
.subckt bias IBIAS VBP VBN VDD VSS
XM1 VBN VBN VSS VSS sg13_lv_nmos w=25u l=0.5u ng=5
XM2 IBIAS IBIAS VBN VSS sg13_lv_nmos w=30u l=0.13u ng=6
XM3 CASCODE VBN VSS VSS sg13_lv_nmos w=25u l=0.5u ng=5
XM4 VBP IBIAS CASCODE VSS sg13_lv_nmos w=10u l=0.13u ng=2
XM5 VBP VBP VDD VDD sg13_lv_pmos w=25u l=0.5u ng=5
.ends bias
.subckt npath_path1 C1 C2 C3 C4 LO1 LO2 LO3 LO4 RF VBP VBN VDD VSS
XSW C1 C2 C3 C4 LO1 LO2 LO3 LO4 RF VSS switch_bank
XGI C1 C3 C4 C2 VBP VBN VDD VSS gm_cell
XGQ C2 C4 C1 C3 VBP VBN VDD VSS gm_cell
.ends npath_path1
.subckt npath_path2 C1 C2 C3 C4 LO1 LO2 LO3 LO4 RF VBP VBN VDD VSS
XSW C1 C2 C3 C4 LO1 LO2 LO3 LO4 RF VSS switch_bank
XGI C1 C3 C2 C4 VBP VBN VDD VSS gm_cell
XGQ C2 C4 C3 C1 VBP VBN VDD VSS gm_cell
.ends npath_path2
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
.subckt npath_filter VDD VSS IBIAS BB_IP BB_QP BB_IN BB_QN LO1 LO2 LO3 LO4 RF1 RF2
XP1 P1_C1 P1_C2 P1_C3 P1_C4 LO1 LO2 LO3 LO4 RF1 VBP VBN VDD VSS npath_path1
XP2 P2_C1 P2_C2 P2_C3 P2_C4 LO1 LO2 LO3 LO4 RF2 VBP VBN VDD VSS npath_path2
XCB P1_C1 P1_C2 P1_C3 P1_C4 P2_C1 P2_C2 P2_C3 P2_C4 VSS cb_array
XRB BB_IP BB_QP BB_IN BB_QN P1_C1 P1_C2 P1_C3 P1_C4 P2_C1 P2_C2 P2_C3 P2_C4 VSS rb_array
XBIAS IBIAS VBP VBN VDD VSS bias
.ends npath_filter
