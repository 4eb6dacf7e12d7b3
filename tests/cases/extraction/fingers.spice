* four fingers of one device, the second and fourth turned round, with a capacitor between them
.subckt pair A B G VSS
X0 A G B VSS sg13_lv_nmos ad=0.5p pd=3u as=0.4p ps=2u w=2u l=0.13u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=0.3p pd=1.5u as=0.2p ps=1u w=2u l=0.13u pre_layout=0
Cw0 A B 1.5e-15
X2 A G B VSS sg13_lv_nmos ad=0.5p pd=3u as=0.4p ps=2u
+ w=2u l=0.13u pre_layout=0
X3 B G A VSS sg13_lv_nmos ad=0.3p pd=1.5u as=0.2p ps=1u w=2u l=0.13u pre_layout=0
X4 A G B VSS sg13_lv_nmos ad=0.5p pd=3u as=0.4p ps=2u w=2u l=0.5u pre_layout=0
X5 A G VSS VSS sg13_lv_nmos ad=0.5p pd=3u as=0.4p ps=2u w=2u l=0.13u pre_layout=0
X6 A G B VSS sg13_lv_nmos ad=0.5p pd=3u as=0.4p ps=2u w=3u l=0.13u pre_layout=0
X7 A B VSS rppd w=2u l=2.43u
.ends pair
