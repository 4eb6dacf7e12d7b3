from birch_lattice.npath.hand import arrays, common, corners, filter, gm_cell, switch, table
