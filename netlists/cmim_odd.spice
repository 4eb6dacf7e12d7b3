* cmim_odd, written by birch_lattice.devices.examples
.subckt cmim_odd TOP BOTTOM
XC1 TOP BOTTOM cap_cmim w=7.385u l=13.005u
.ends cmim_odd
