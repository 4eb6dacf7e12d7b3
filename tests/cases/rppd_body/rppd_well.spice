* rppd_well, an rppd in an n-well tied to WELL
.subckt rppd_well A B WELL
XR1 A B WELL rppd w=1u l=2u b=0
.ends rppd_well
