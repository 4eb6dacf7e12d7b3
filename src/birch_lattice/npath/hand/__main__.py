from birch_lattice.npath.hand.table import main

main()
