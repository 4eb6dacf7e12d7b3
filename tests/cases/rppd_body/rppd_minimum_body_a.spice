* rppd_minimum with its body on head A instead of the substrate
.subckt rppd_minimum A B VSS
XR1 A B A rppd w=0.5u l=0.5u b=0
.ends rppd_minimum
