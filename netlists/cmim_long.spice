* cmim_long, written by birch_lattice.devices.examples
.subckt cmim_long TOP BOTTOM
XC1 TOP BOTTOM cap_cmim w=1.2u l=70u
.ends cmim_long
