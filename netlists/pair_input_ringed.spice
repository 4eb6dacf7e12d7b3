* pair_input_ringed, written by birch_lattice.primitives.examples
.subckt pair_input_ringed DA DB GA GB S VDD
XA1 DA GA S VDD sg13_lv_pmos w=24u l=0.13u ng=6
XA2 DA GA S VDD sg13_lv_pmos w=24u l=0.13u ng=6
XA3 DA GA S VDD sg13_lv_pmos w=24u l=0.13u ng=6
XA4 DA GA S VDD sg13_lv_pmos w=24u l=0.13u ng=6
XB1 DB GB S VDD sg13_lv_pmos w=24u l=0.13u ng=6
XB2 DB GB S VDD sg13_lv_pmos w=24u l=0.13u ng=6
XB3 DB GB S VDD sg13_lv_pmos w=24u l=0.13u ng=6
XB4 DB GB S VDD sg13_lv_pmos w=24u l=0.13u ng=6
XDUMMY1 S VDD S VDD sg13_lv_pmos w=4u l=0.13u ng=1
XDUMMY2 S VDD S VDD sg13_lv_pmos w=4u l=0.13u ng=1
XDUMMY3 S VDD S VDD sg13_lv_pmos w=4u l=0.13u ng=1
XDUMMY4 S VDD S VDD sg13_lv_pmos w=4u l=0.13u ng=1
.ends pair_input_ringed
