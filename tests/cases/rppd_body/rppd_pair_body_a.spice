* rppd_pair with one body on head A, so the lines cannot be paired with the layout
.subckt rppd_pair A B VSS
XR1 A B VSS rppd w=0.5u l=0.5u b=0
XR2 A B A rppd w=0.5u l=0.5u b=0
.ends rppd_pair
