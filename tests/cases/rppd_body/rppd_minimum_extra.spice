* rppd_minimum with a second resistor that the layout does not hold
.subckt rppd_minimum A B VSS
XR1 A B VSS rppd w=0.5u l=0.5u b=0
XR2 B VSS VSS rppd w=0.5u l=0.5u b=0
.ends rppd_minimum
