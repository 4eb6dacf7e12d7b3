* rppd_wide, written by birch_lattice.devices.examples
.subckt rppd_wide A B VSS
XR1 A B VSS rppd w=2u l=1.5u b=0
.ends rppd_wide
