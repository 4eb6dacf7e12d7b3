# birch-lattice

birch-lattice is a Python library of matched layout primitives for the IHP SG13G2 1.2 V CMOS process (sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd), drawn with gdstk on the project's own layer map, and a bandwidth-extended N-path filter built from them. The filter subtracts the outputs of two 4-path switched-capacitor filters whose baseband admittances are shifted in opposite directions by four-phase gm cells, at 1.2 V and f_LO = 1 GHz.

The package runs from the tree with `PYTHONPATH=src` and is never installed. Its Python packages (gdstk, numpy, scipy, klayout, matplotlib, pytest, threadpoolctl) live in a virtual environment, .venv, which `make` creates with the first `python3` on PATH (or `make PYTHON=...`) and uses for every Python step. A Python whose packages the system manages (PEP 668) therefore works too. Debian's needs python3-venv, which `.ci/run` installs where it is missing.

## Commands

| command | does |
| --- | --- |
| `make setup` | makes .venv and installs the Python packages into it |
| `make filter` | `make setup`, then builds the layouts, netlists and benches into build/ and runs `make merged`, so that `signoff run` can be started on either configuration from the tree that it leaves |
| `make layout` | the layouts, netlists and benches alone, without the extraction (the faults' build) |
| `make merged` | extracts gm_cell and npath_filter with Magic through `signoff extract` and writes build/merged/CELL.spice, the same netlists with each device's parallel fingers as m copies, which signoff simulates in their place |
| `make picture` | draws the datasheet's picture of the block, doc/npath_filter_layout.png, from its GDS with KLayout (`birch_lattice.picture`) |
| `make check` | everything that CI runs: `make filter`, pytest, the rppd body check, the centroid, dummy, ring and LO length checks, the switch, switch_noise, gm and arrays benches at four corners with the table of the hand analysis, `signoff run signoff/primitives.toml` (the examples of the matched primitives and of the device generators, the centroid and pair_offset benches and the six faults), `signoff run signoff/npath_filter.toml` (which runs the response and asymmetry benches and plants the filter's four faults), and the pending list |
| `make spread` | runs the gm bench over 40 mismatch samples and writes doc/asymmetry_spread.txt, the asymmetry's spread predicted by hand from it beside the 40 samples of the last `signoff run`, and their histogram, doc/asymmetry_histogram.png (`birch_lattice.npath.spread`); not part of `make check` |
| `make centroid` | checks that the matched groups of every primitive example and of cb_array share one centroid, read from the GDS (`birch_lattice.checks.centroid`) |
| `make dummies` | counts the dummy cap_cmim units of every capacitor array example and of cb_array, with their size and net, in the GDS and in the committed netlist (`birch_lattice.checks.dummies`), because LVS drops shorted dummies before it matches |
| `make pictures` | draws the pictures of the primitive examples, doc/primitives/CELL.png, from their GDS with KLayout |
| `make characterise` | extracts the mirror and array examples with `signoff extract` and runs them over the pair_offset bench's 40 mismatch seeds, extraction and schematic side by side with the hand figure, into build/characterise/table.rst (`birch_lattice.primitives.characterise`); not part of `make check` |
| `make body` | compares the body net of every rppd, read from the GDS, with the committed netlist (`birch_lattice.checks.rppd_body`), because LVS does not compare that terminal; the filter's netlist is read through its hierarchy |
| `make rings` | checks that every guard ring of npath_filter, pair_input_ringed and the ring examples is closed in its tap diffusion and in its Metal1 within that band, and holds the cells that it guards, read from the GDS (`birch_lattice.checks.rings`) |
| `make lo_lengths` | measures each LO route of npath_filter and route_four from its pin to each switch gate on its own, and holds every route within 1 % of the mean (`birch_lattice.checks.lo_lengths`) |

`bash .ci/run` installs what the check needs (python3-venv and patch where they are missing) and runs `make check` with an empty HOME.

## Building the filter

After `make setup`, the filter's views are built for f_LO, G_m, C_B and R_B in one call. From Python started as `PYTHONPATH=src .venv/bin/python` in the project's root, at the design point:

```python
from birch_lattice.npath.block import build

build(f_lo=1e9, gm=2.5e-3, c_b=4.8e-12, r_b=710.0, out="build")
```

From the shell, with the same values (each option defaults to the design point):

```
PYTHONPATH=src .venv/bin/python -m birch_lattice.npath.block --f-lo 1e9 --gm 2.5e-3 --c-b 4.8e-12 --r-b 710 --out build
```

| view | lands in |
| --- | --- |
| layouts of npath_filter, switch_bank, gm_cell, bias, cb_array and rb_array | build/gds/CELL.gds |
| their schematic netlists, and the schematic of the whole filter (npath_filter with npath_path1, npath_path2, cb_array, rb_array and bias) | build/netlists/CELL.spice |
| the switch, switch_noise, gm, arrays and response benches | build/npath_filter/benches/BENCH.sp |
| the response bench's timing and tones, which its post script reads, and the arrays bench's drawn sizes, which its command reads | build/npath_filter/benches/response.json and arrays.json |

The switches are sized for the given f_lo by the hand analysis's rule (R_on·C_RF within 75 % of a tenth of the quarter period at ss_cold), the gm cell's degeneration for the given G_m, R_B for the given R_B and the cap_cmim units for the given C_B less the fixed capacitance of a node. The whole block is laid out around them (`birch_lattice.npath.floorplan`). The LPTV model behind the argument check holds BLAS to one thread itself (threadpoolctl), so neither route needs OPENBLAS_NUM_THREADS.

build() refuses every value that is not a finite positive real number and every value that no generator can draw. The message gives the argument, its value and the limit, with as many digits as it takes to tell the value from the limit. The table gives the range that build() takes for each argument with the other three at the design point. Each end is rounded inward at the digits shown, so the printed end is taken and a value one step beyond it in the last digit is refused. `block.accepted_ranges()` computes these ranges by bisection on the argument check, in about 40 s.

| argument | range at the design point | set by |
| --- | --- | --- |
| f_lo | 761 MHz to 1.89 GHz | Below, twice the highest baseband tone of the response and asymmetry benches (38 tones on 10 MHz), so that no response bin meets a tone. 760 MHz itself is refused. Above, the widest switch whose bank fits in C_RF = 45 fF (1.8996 GHz). |
| gm | 179 µS to 3.25 mS | Below, the degeneration rppd, 2 µm wide, at its longest of 100 µm (178.04 µS). Above, the tone limit, which is 1 GHz at 3.26 mS. |
| c_b | 3.77 pF to 11.0 pF | Below, the tone limit, which is 1 GHz at 3.76 pF. Above, eight cap_cmim units a node of 29.56 µm square with the node's fixed capacitance (11.01 pF). |
| r_b | 307 Ω to 6.50 kΩ | Below, the reach of the response, 3·(Δf + path bandwidth) on either side of f_lo, which must stay above 0 Hz and is 1 GHz at 306 Ω. Above, the R_B rppd, 4 µm wide, at its longest of 100 µm (6.508 kΩ). |

The tone limit and the reach of the response rise with G_m and fall with R_B and C_B, so a value of gm, r_b or c_b can be refused through f_lo. The message then names these arguments and the way in which each moves the limit. Both ends of c_b rise a little with gm, r_b and f_lo, which add to the fixed capacitance of a node.

The array's unit runs from 7.4 µm, the least that holds two TopMetal2 lines a row, to 29.56 µm, where its 100 units, dummies included, hold half of the 174,800 µm² of MIM that a chip may hold (MIM.gR). The filter's sign-off checks cb_array alone and inside npath_filter in one DRC run, whose MIM.gR sums both, and half a chip is also what a filter can take from the rest of a chip.

The hand analysis (`PYTHONPATH=src .venv/bin/python -m birch_lattice.npath.hand`) holds only at f_lo = 1 GHz, where the specification sets it.

## Matched primitives

Each matched primitive comes from one call, which returns the cell (`layout`, a gdstk cell), its netlist (`netlist`, which prints as SPICE) and its ports (`ports`, the metal and box of each pin). Sizes are in µm, and the width of a MOS primitive is the width of one finger. The arguments, the refusals and the example cells are in doc/primitives.rst.

```python
from birch_lattice.primitives.matched import common_centroid_pair, interdigitated_mirror
from birch_lattice.primitives.capacitor_array import capacitor_array

pair = common_centroid_pair("pair", "pmos", finger_width=4.0, length=0.13, fingers=24)
mirror = interdigitated_mirror("mirror", "nmos", finger_width=2.0, length=0.5, units=2, ratio=2)
array = capacitor_array("array", unit_side=10.0, pairs=[("CA", "CB")], units=4)

array.write("build/array.gds", "build/array.spice")
print(array.netlist)

from birch_lattice.primitives.guard_ring import guard_ring
from birch_lattice.primitives.route_equal import route_equal

ring = guard_ring("ring", pair.layout, "nwell")
routes = route_equal("lo", {"LO": ((0.0, 0.0), [(-10.0, 5.0, "Metal1"), (10.0, 5.0, "Metal1")])})
print(routes.lengths)
```

`write` writes the GDS with every subcell (the array's cap_cmim unit is one) and the netlist under a title line; either path may be left out. A subcell is named after its cell with `$` and its part (`array$unit`), a character that no cell name given to a call may hold, so two calls never share a subcell. A GDS file that would hold two different cells of one name is refused when it is written, with the name in the message. To check the matched groups of primitives placed in a block of your own, give the centroid check the cell names (`PYTHONPATH=src .venv/bin/python -m birch_lattice.checks.centroid block.gds --cell pair --cell array`), or let it check each cell that the top cell places (`--each`).

## Sign-off

The project needs the `signoff` command, with ngspice, KLayout, Magic and Netgen, and the IHP SG13G2 kit under `$PDK_ROOT`. A block is signed off only when the last line of `signoff run` is `SIGNOFF PASS`. `SIGNOFF OPEN` means that every failing item is on signoff/pending, which lists every row, cell and fault of the specification that is not met or not built yet, with its reason. signoff judges only the rows under its own checks' keys, so it can end in `SIGNOFF PASS` while the project's own rows (unbuilt:, miss:, own:) still stand; no release is cut while the list holds any row. The primitives' specification has two rows. The centroid row is judged by the centroid bench, a command that runs the centroid check on each example's GDS and prints its largest distance, and the four centroid faults must fail it. The pair_offset row is judged by the pair_offset bench (`birch_lattice.checks.offset`), which runs each pair example over 40 mismatch seeds on its "rc" extraction and on a schematic paired with it seed by seed, and prints the offset that extraction adds. The pair_source_strap fault must fail it. The filter's guard rings and LO routes have no row of the specification: extraction carries no substrate and an open ring still passes DRC and LVS, so the faults open_ring and long_lo_route of signoff/npath_filter.toml are judged by the commands `make rings` and `make lo_lengths`, which must print the failing line that each fault names.

## What is built

| part | state |
| --- | --- |
| layer map and rule values | `birch_lattice.tech`, cited by section of "SG13G2 Layout Rules" |
| MOS generator | `birch_lattice.devices.mos`: fingers on shared diffusion, gate contacts on one or both sides, dummy fingers, body ties; one example cell of each option, and three at gate lengths of an odd number of grid steps (`birch_lattice.devices.examples`), are signed off with the primitives |
| netlist writer | `birch_lattice.netlist` |
| cap_cmim generator | `birch_lattice.devices.cmim`: MIM with a Metal5 bottom plate, a TopMetal1 top plate inside it and Vmim, sides from 1.14 µm and areas of 1.3 to 5625 µm²; four example cells are signed off with the primitives |
| switch_bank | four sg13_lv_nmos switches on one RF node, sized by `birch_lattice.npath.hand`, clean in DRC and LVS |
| switch bench | R_on of each switch and the RF capacitance of the bank, after extraction at four corners (doc/figures/switch_bench.csv) |
| switch_noise bench | noise at RF of one conducting switch, after extraction at four corners (doc/figures/switch_noise.csv) |
| rppd generator | `birch_lattice.devices.rppd`: a straight resistor with one contact column at each head, width and length 0.5 to 100 µm; four example cells on a ptap row are signed off with the primitives |
| gm_cell | PMOS-input pair with split tails, an rppd between the sources and NMOS sinks, drawn as two mirror-image columns about the resistor; clean in DRC and LVS |
| bias | IBIAS into a cascoded NMOS diode for VBN, and a copy of it into a PMOS diode for VBP; the cascode holds the copy's drain near the sinks' V_DS, so tails and sinks carry the same current |
| gm bench | G_m, tail current, common-mode drift through R_B, least V_DS − V_DSsat of every device, and the capacitance and output conductance that one cell adds to a baseband node, on the extracted gm_cell and bias at four corners (doc/figures/gm_bench.csv) |
| hand analysis | `birch_lattice.npath.hand`, one module a part (switch, gm_cell, filter, arrays with the floorplan, corners, table): resizes the published design point to G_m = 2.5 mS, R_B = 710 Ω and C_B = 4.8 pF, with the switches, the gm cell, the node capacitance, the capacitor array, the area, the settling time and the half_cb_phase figures (doc/npath_filter.rst, doc/figures/hand_table.txt) |
| LPTV model | `birch_lattice.npath.lptv`: one path as five nodes, solved exactly over each quarter period for the periodic steady state of a complex tone |
| response figures | `birch_lattice.npath.response`: bandwidth, path centre, rejection, rejection gain, ripple and asymmetry of a sampled response, shared by the model, the hand analysis and the benches |
| filter schematic | `birch_lattice.npath.cells`: npath_path1 and npath_path2 (the switch bank and two gm cells, the sign of the shift set by which gm output drives which node), and npath_filter with both arrays and the bias |
| filter layout | `birch_lattice.npath.floorplan`: the capacitor array on the centre line above the gm cells, rb_array and the bias, the paths as mirror images about the centre line, switch banks on end beside the array, LO routes of equal length from pins on the centre line, drawn by route_equal, an n-well ring round the gm cells and the bias and a substrate ring round the block; clean in DRC and LVS, 70,232 µm² |
| guard ring | `birch_lattice.primitives.guard_ring`: a closed p+ ring on the substrate or n+ ring in an NWell ring about a box of up to 2000 µm a side or about a cell, with a Metal1 pin of its net; the filter's rings and the ring of pair_input_ringed are drawn by it, and four examples about MOS devices are signed off (doc/primitives.rst) |
| taps | `birch_lattice.devices.tap`: ptap and ntap rows, a cell of their own (`tap_row`) and the drawing that the MOS body ties and the guard rings use |
| route_equal | `birch_lattice.primitives.route_equal`: routes of one length from each net's pin to each of its sinks on two neighbouring metals, refusing sinks whose routes would touch; the filter's LO routes are drawn by it, and route_four, one pin to four switch gates, is signed off |
| wiring | `birch_lattice.primitives.wiring`: via stacks from Metal1 to TopMetal1 and straight lines on the grid |
| common_centroid_pair | `birch_lattice.primitives.matched.common_centroid_pair`: two devices as two rows, ABBA over BAAB, with a dummy finger at every row end; two examples, one of them the gm cell's input pair, and that pair in an n-well ring, signed off in signoff/primitives.toml (doc/primitives.rst) |
| interdigitated_mirror | `birch_lattice.primitives.matched.interdigitated_mirror`: two devices with a shared gate and source in one palindromic row, at any ratio that a palindrome holds, with dummies at both ends; a 1:1 and a 1:2 example are signed off |
| capacitor_array | `birch_lattice.primitives.capacitor_array`: pairs of cap_cmim capacitors in one common-centroid grid with a ring of dummy units; three examples are signed off, and cb_array is drawn by it |
| centroid check | `birch_lattice.checks.centroid`: reads each MOS finger and MIM unit and its nets from the GDS with KLayout, and holds every matched group's area-weighted centroid, and the dummies', within 5 nm of the others; four planted faults (tests/faults/pair_moved_unit.patch and the rest) must fail it |
| dummy check | `birch_lattice.checks.dummies`: the dummy cap_cmim units of each array in its GDS and in its netlist, which LVS leaves uncompared; the planted fault array_missing_dummy_pair must fail it |
| ring check | `birch_lattice.checks.rings`: finds each guard ring by its tap diffusion and net in the GDS, and holds its band and its Metal1 within the band closed about the cells that it guards; the planted fault open_ring must fail it |
| LO length check | `birch_lattice.checks.lo_lengths`: traces each LO net over metal and vias to each switch gate and measures every pin-to-gate centre line on its own; the planted fault long_lo_route must fail it |
| cb_array | the eight C_B, eight cap_cmim units each, in a 10 × 10 grid with a dummy ring, drawn by capacitor_array; each phase's two capacitors share the array's centre, and the lines leave path 1's nodes on the left and path 2's on the right; clean in DRC and LVS |
| rb_array | the eight R_B as four rows of two mirror-image rppd end to end, dummy rows above and below; clean in DRC and LVS |
| arrays bench | each node's capacitance at f_LO and each R_B on the extracted arrays at four corners, run as a command because the arrays have no supply (doc/figures/arrays_bench.csv) |
| response bench | the filter with IBIAS on and off, replicas of the extracted gm cell, R_B, a cap_cmim unit and a switch, 38 coherent tones of 2 mV, and the post script `birch_lattice.npath.spectrum`; every row of the bench is met on the extracted block at four corners (doc/npath_filter.rst) |
| asymmetry bench | the filter once with IBIAS on, 15 coherent tones of 2 mV on a 20 MHz grid and the post script `birch_lattice.npath.asymmetry`, which finds each path's centre with the response bench's estimator; the asymmetry row over 40 mismatch samples at tt is met on the extracted block (doc/npath_filter.rst) |
| faults | tests/faults/wide_gm_cell.patch and tests/faults/half_cb_phase.patch, planted by `signoff run` in a copy of the project, whose netlists and extraction are rebuilt with `make netlists merged`, each failing the row that signoff/npath_filter.toml names; open_ring and long_lo_route, rebuilt with `make layout`, must fail `make rings` and `make lo_lengths` |
| merged extraction | `birch_lattice.extraction`: writes the parallel fingers of each device of an extracted netlist as m copies of one finger, which gives the same figures to six digits in the gm bench and cut one response run at tt from 24 min to under a minute |

`PYTHONPATH=src .venv/bin/python -m birch_lattice.npath.hand` prints the hand analysis's table of chosen values, each with its equation and margin. The gm cell's part rests on the operating point of every device in the cell, read once from the kit by `PYTHONPATH=src .venv/bin/python -m birch_lattice.npath.process gm` and kept in `birch_lattice.npath.process`. `make figures` runs the switch, switch_noise, gm and arrays benches through `signoff sim` and writes their tables, with the hand analysis's table, to build/figures, which `signoff run` compares with the committed copies in doc/figures.

Every shape is drawn on the 5 nm grid, and `birch_lattice.layout.rect` refuses an edge that is not, rather than snap it. GDS files carry a fixed timestamp, so two builds of the same source are byte-identical.

The rest of the filter is listed in signoff/pending.
