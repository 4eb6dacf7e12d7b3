* cmim_minimum, written by birch_lattice.devices.examples
.subckt cmim_minimum TOP BOTTOM
XC1 TOP BOTTOM cap_cmim w=1.14u l=1.145u
.ends cmim_minimum
