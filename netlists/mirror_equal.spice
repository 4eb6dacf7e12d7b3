* mirror_equal, written by birch_lattice.primitives.examples
.subckt mirror_equal DA DB G S VSS
XA1 DA G S VSS sg13_lv_nmos w=4u l=0.5u ng=2
XA2 DA G S VSS sg13_lv_nmos w=4u l=0.5u ng=2
XA3 DA G S VSS sg13_lv_nmos w=4u l=0.5u ng=2
XA4 DA G S VSS sg13_lv_nmos w=4u l=0.5u ng=2
XB1 DB G S VSS sg13_lv_nmos w=4u l=0.5u ng=2
XB2 DB G S VSS sg13_lv_nmos w=4u l=0.5u ng=2
XB3 DB G S VSS sg13_lv_nmos w=4u l=0.5u ng=2
XB4 DB G S VSS sg13_lv_nmos w=4u l=0.5u ng=2
XDUMMY1 S VSS S VSS sg13_lv_nmos w=2u l=0.5u ng=1
XDUMMY2 S VSS S VSS sg13_lv_nmos w=2u l=0.5u ng=1
.ends mirror_equal
