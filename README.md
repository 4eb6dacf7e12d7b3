# birch-lattice

birch-lattice is a Python library of matched layout primitives for the IHP SG13G2 1.2 V CMOS process (sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd), drawn with gdstk on the project's own layer map, and a bandwidth-extended N-path filter built from them. The filter subtracts the outputs of two 4-path switched-capacitor filters whose baseband admittances are shifted in opposite directions by four-phase gm cells, at 1.2 V and f_LO = 1 GHz.

The package runs from the tree with `PYTHONPATH=src` and is never installed.

## Commands

| command | does |
| --- | --- |
| `make filter` | installs the Python packages, then builds the layouts, netlists and benches into build/ |
| `make check` | everything that CI runs: `make filter`, pytest, the switch, switch_noise and gm benches at four corners with the table of the hand analysis, `signoff run signoff/npath_filter.toml`, and the pending list |

`bash .ci/run` installs what the check needs and runs `make check` with an empty HOME.

## Sign-off

The project needs the `signoff` command, with ngspice, KLayout, Magic and Netgen, and the IHP SG13G2 kit under `$PDK_ROOT`. A block is signed off only when the last line of `signoff run` is `SIGNOFF PASS`. `SIGNOFF OPEN` means that every failing item is on signoff/pending, which lists every row, cell and fault of the specification that is not met or not built yet, with its reason.

## What is built

| part | state |
| --- | --- |
| layer map and rule values | `birch_lattice.tech`, cited by section of "SG13G2 Layout Rules" |
| MOS generator | `birch_lattice.devices.mos`: fingers on shared diffusion, gate contacts on one or both sides, dummy fingers, body ties; one example cell of each option, and three at gate lengths of an odd number of grid steps (`birch_lattice.devices.examples`), are signed off with the switch bank |
| netlist writer | `birch_lattice.netlist` |
| switch_bank | four sg13_lv_nmos switches on one RF node, sized by `birch_lattice.npath.hand`, clean in DRC and LVS |
| switch bench | R_on of each switch and the RF capacitance of the bank, after extraction at four corners (doc/figures/switch_bench.csv) |
| switch_noise bench | noise at RF of one conducting switch, after extraction at four corners (doc/figures/switch_noise.csv) |
| rppd generator | `birch_lattice.devices.rppd`: a straight resistor with one contact column at each head, width and length 0.5 to 100 µm; four example cells on a ptap row are signed off with the MOS examples |
| gm_cell | PMOS-input pair with split tails, an rppd between the sources and NMOS sinks, drawn as two mirror-image columns about the resistor; clean in DRC and LVS |
| bias | IBIAS into a cascoded NMOS diode for VBN, and a copy of it into a PMOS diode for VBP; the cascode holds the copy's drain near the sinks' V_DS, so tails and sinks carry the same current |
| gm bench | G_m, tail current, common-mode drift through R_B, least V_DS − V_DSsat of every device, and the capacitance and output conductance that one cell adds to a baseband node, on the extracted gm_cell and bias at four corners (doc/figures/gm_bench.csv) |
| hand analysis | `birch_lattice.npath.hand`, one module a part (switch, gm_cell, filter, arrays with the floorplan, corners, table): resizes the published design point to G_m = 2.5 mS, R_B = 710 Ω and C_B = 4.8 pF, with the switches, the gm cell, the node capacitance, the capacitor array, the area, the settling time and the half_cb_phase figures (doc/npath_filter.rst, doc/figures/hand_table.txt) |
| LPTV model | `birch_lattice.npath.lptv`: one path as five nodes, solved exactly over each quarter period for the periodic steady state of a complex tone |
| response figures | `birch_lattice.npath.response`: bandwidth, path centre, rejection, rejection gain, ripple and asymmetry of a sampled response, shared by the model, the hand analysis and the benches |

`PYTHONPATH=src python3 -m birch_lattice.npath.hand` prints the hand analysis's table of chosen values, each with its equation and margin. The gm cell's part rests on the operating point of every device in the cell, read once from the kit by `PYTHONPATH=src python3 -m birch_lattice.npath.process gm` and kept in `birch_lattice.npath.process`. `make figures` runs the switch, switch_noise and gm benches through `signoff sim` and writes their tables, with the hand analysis's table, to build/figures, which `signoff run` compares with the committed copies in doc/figures.

Every shape is drawn on the 5 nm grid, and `birch_lattice.layout.rect` refuses an edge that is not, rather than snap it. GDS files carry a fixed timestamp, so two builds of the same source are byte-identical.

The rest of the filter is listed in signoff/pending.
