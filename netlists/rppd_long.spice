* rppd_long, written by birch_lattice.devices.examples
.subckt rppd_long A B VSS
XR1 A B VSS rppd w=1u l=20u b=0
.ends rppd_long
