* rppd_minimum with a line cut short in the last parameter
.subckt rppd_minimum A B VSS
XR1 A B VSS rppd w=0.5u l=
.ends rppd_minimum
