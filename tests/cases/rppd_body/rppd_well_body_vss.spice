* rppd_well with its body on VSS instead of the well
.subckt rppd_well A B WELL
XR1 A B VSS rppd w=1u l=2u b=0
.ends rppd_well
