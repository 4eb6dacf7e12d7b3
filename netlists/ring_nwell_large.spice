* ring_nwell_large, written by birch_lattice.primitives.examples
.subckt ring_nwell_large D G S B
XM1 D G S B sg13_lv_pmos w=20u l=0.3u ng=4
.ends ring_nwell_large
