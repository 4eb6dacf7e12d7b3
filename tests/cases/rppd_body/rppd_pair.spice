* rppd_pair, two rppd_minimum side by side on the same head nets
.subckt rppd_pair A B VSS
XR1 A B VSS rppd w=0.5u l=0.5u b=0
XR2 A B VSS rppd w=0.5u l=0.5u b=0
.ends rppd_pair
