admittance files of one path in ngspice's own format
.subckt onepath rf1
rb1 p1_c1 0 712.3
rb2 p1_c2 0 712.3
rb3 p1_c3 0 712.3
rb4 p1_c4 0 712.3
cb1 p1_c1 0 4.7098p
cb2 p1_c2 0 4.7148p
cb3 p1_c3 0 4.7078p
cb4 p1_c4 0 4.7128p
gout1 p1_c1 0 p1_c1 0 0.21m
gout2 p1_c2 0 p1_c2 0 0.20m
gout3 p1_c3 0 p1_c3 0 0.22m
gout4 p1_c4 0 p1_c4 0 0.19m
gi2 p1_c2 0 p1_c1 p1_c3 1.2m
gi4 p1_c4 0 p1_c3 p1_c1 1.2m
gq1 p1_c1 0 p1_c4 p1_c2 1.2m
gq3 p1_c3 0 p1_c2 p1_c4 1.2m
cs1 p1_c1 rf1 2f
cs2 p1_c2 rf1 2f
cs3 p1_c3 rf1 2f
cs4 p1_c4 rf1 2f
crf rf1 0 20.4f
.ends
xdut rf1 onepath
cload rf1 0 20f
rdc rf1 0 1e12
iadm_1 0 xdut.p1_c1 dc 0 ac 0
iadm_2 0 xdut.p1_c2 dc 0 ac 0
iadm_3 0 xdut.p1_c3 dc 0 ac 0
iadm_4 0 xdut.p1_c4 dc 0 ac 0
iadm_rf 0 rf1 dc 0 ac 0
.control
set wr_singlescale
set wr_vecnames
op
alter iadm_1 acmag=1
ac lin 1 1e9 1e9
wrdata admittance_dut1_1.txt v(xdut.p1_c1) v(xdut.p1_c2) v(xdut.p1_c3) v(xdut.p1_c4) v(rf1)
alter iadm_1 acmag=0
alter iadm_2 acmag=1
ac lin 1 1e9 1e9
wrdata admittance_dut1_2.txt v(xdut.p1_c1) v(xdut.p1_c2) v(xdut.p1_c3) v(xdut.p1_c4) v(rf1)
alter iadm_2 acmag=0
alter iadm_3 acmag=1
ac lin 1 1e9 1e9
wrdata admittance_dut1_3.txt v(xdut.p1_c1) v(xdut.p1_c2) v(xdut.p1_c3) v(xdut.p1_c4) v(rf1)
alter iadm_3 acmag=0
alter iadm_4 acmag=1
ac lin 1 1e9 1e9
wrdata admittance_dut1_4.txt v(xdut.p1_c1) v(xdut.p1_c2) v(xdut.p1_c3) v(xdut.p1_c4) v(rf1)
alter iadm_4 acmag=0
alter iadm_rf acmag=1
ac lin 1 1e9 1e9
wrdata admittance_dut1_rf.txt v(xdut.p1_c1) v(xdut.p1_c2) v(xdut.p1_c3) v(xdut.p1_c4) v(rf1)
.endc
.end
