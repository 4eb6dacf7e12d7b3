* rppd_minimum, written by birch_lattice.devices.examples
.subckt rppd_minimum A B VSS
XR1 A B VSS rppd w=0.5u l=0.5u b=0
.ends rppd_minimum
