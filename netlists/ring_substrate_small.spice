* ring_substrate_small, written by birch_lattice.primitives.examples
.subckt ring_substrate_small D G S B
XM1 D G S B sg13_lv_nmos w=2u l=0.13u ng=2
.ends ring_substrate_small
