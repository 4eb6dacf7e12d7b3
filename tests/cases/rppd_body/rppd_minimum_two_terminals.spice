* rppd_minimum with the body terminal left out
.subckt rppd_minimum A B VSS
XR1 A B rppd w=0.5u l=0.5u b=0
.ends rppd_minimum
