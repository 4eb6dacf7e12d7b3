* pair_small, written by birch_lattice.primitives.examples
.subckt pair_small DA DB GA GB S VSS
XA1 DA GA S VSS sg13_lv_nmos w=2u l=0.13u ng=2
XA2 DA GA S VSS sg13_lv_nmos w=2u l=0.13u ng=2
XA3 DA GA S VSS sg13_lv_nmos w=2u l=0.13u ng=2
XA4 DA GA S VSS sg13_lv_nmos w=2u l=0.13u ng=2
XB1 DB GB S VSS sg13_lv_nmos w=2u l=0.13u ng=2
XB2 DB GB S VSS sg13_lv_nmos w=2u l=0.13u ng=2
XB3 DB GB S VSS sg13_lv_nmos w=2u l=0.13u ng=2
XB4 DB GB S VSS sg13_lv_nmos w=2u l=0.13u ng=2
XDUMMY1 S VSS S VSS sg13_lv_nmos w=1u l=0.13u ng=1
XDUMMY2 S VSS S VSS sg13_lv_nmos w=1u l=0.13u ng=1
XDUMMY3 S VSS S VSS sg13_lv_nmos w=1u l=0.13u ng=1
XDUMMY4 S VSS S VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends pair_small
