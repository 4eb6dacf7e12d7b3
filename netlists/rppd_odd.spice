* rppd_odd, written by birch_lattice.devices.examples
.subckt rppd_odd A B VSS
XR1 A B VSS rppd w=0.735u l=3.365u b=0
.ends rppd_odd
