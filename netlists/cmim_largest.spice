* cmim_largest, written by birch_lattice.devices.examples
.subckt cmim_largest TOP BOTTOM
XC1 TOP BOTTOM cap_cmim w=75u l=75u
.ends cmim_largest
