* ring_substrate_large, written by birch_lattice.primitives.examples
.subckt ring_substrate_large D G S B
XM1 D G S B sg13_lv_nmos w=24u l=0.5u ng=6
.ends ring_substrate_large
