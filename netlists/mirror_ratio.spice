* mirror_ratio, written by birch_lattice.primitives.examples
.subckt mirror_ratio DA DB G S VDD
XA1 DA G S VDD sg13_lv_pmos w=10u l=0.5u ng=2
XA2 DA G S VDD sg13_lv_pmos w=10u l=0.5u ng=2
XB1 DB G S VDD sg13_lv_pmos w=10u l=0.5u ng=2
XB2 DB G S VDD sg13_lv_pmos w=10u l=0.5u ng=2
XB3 DB G S VDD sg13_lv_pmos w=10u l=0.5u ng=2
XB4 DB G S VDD sg13_lv_pmos w=10u l=0.5u ng=2
XDUMMY1 S VDD S VDD sg13_lv_pmos w=5u l=0.5u ng=1
XDUMMY2 S VDD S VDD sg13_lv_pmos w=5u l=0.5u ng=1
.ends mirror_ratio
