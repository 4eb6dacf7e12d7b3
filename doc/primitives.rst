Matched primitives
==================

The library draws three matched primitives for IHP SG13G2, each from one call:
a common-centroid differential pair, an interdigitated current mirror and an
array of cap_cmim capacitors. Each call returns a ``birch_lattice.layout.Cell``
with the gdstk cell (``layout``), its schematic netlist (``netlist``) and the
metal and box of each pin (``ports``). The devices are drawn from the project's
own MOS and cap_cmim generators on the project's layer map, and the netlist is
written from the call's arguments through a separate code path, so that LVS
compares two descriptions. No kit cell or PCell is read.

Each call is signed off alone. The example cells below pass DRC, LVS and
extraction in ``signoff run signoff/primitives.toml``, and the centroid check
(``make centroid``) reads every example and the filter's cb_array back from the
GDS and holds the centroids of their matched groups together. In the CI run of
commit b23ad55 the run passed drc, lvs and pex on all eight examples and caught
all four planted faults. It ends in SIGNOFF OPEN, because its spec check has
no row to judge until the pair_offset bench (the row primitives:spec of
signoff/pending).

common_centroid_pair
--------------------

``birch_lattice.primitives.matched.common_centroid_pair(name, kind, width,
length, fingers)`` draws two devices A and B of ``fingers`` fingers each as two
rows, ABBA in the upper row over BAAB in the lower. Each letter is a unit of
fingers/4 fingers. The units of a row share one Activ and their source
diffusions, and a dummy finger sits at each end of each row, with its gate on
the body and both diffusions on S.

The lower row is the upper one mirrored about the shared source bus and tie
row, with A and B exchanged. Every unit has its own gate strap. Drains and
gates leave each row on Metal2 to one Metal3 bus a net on the row's outer side,
and each net's two buses are joined by Metal4 verticals beyond both row ends.

.. list-table::
   :header-rows: 1

   * - Argument
     - Meaning
     - Refused
   * - name
     - cell and subcircuit name
     - anything but a SPICE name
   * - kind
     - ``"nmos"`` (sg13_lv_nmos) or ``"pmos"`` (sg13_lv_pmos)
     - any other value
   * - width
     - finger width, µm
     - not a finite number, off the 5 nm grid, under 0.30 µm
   * - length
     - gate length, µm
     - not a finite number, off the 5 nm grid, under 0.13 µm
   * - fingers
     - fingers of each device
     - not a whole positive number, or not a multiple of 8

A count that is not a multiple of 8 is refused because each device needs four
units, and a unit needs an even finger count to begin and end on a source.

.. list-table::
   :header-rows: 1

   * - Port
     - Net
   * - DA, DB
     - drains of A and B (Metal3)
   * - GA, GB
     - gates of A and B (Metal3)
   * - S
     - the shared source (Metal2)
   * - VSS or VDD
     - the body, VSS for nmos and VDD for pmos (Metal1 tie bar)

The netlist holds one line a unit (XA1 to XA4, XB1 to XB4, ng = fingers/4)
and one a dummy (XDUMMY1 to XDUMMY4).

interdigitated_mirror
---------------------

``birch_lattice.primitives.matched.interdigitated_mirror(name, kind, width,
length, units, ratio=1)`` draws two devices that share gate G and source S in
one row. A has ``units`` units and B has ratio·units units. Each unit is two
fingers about its own drain, and neighbouring units share their source. The
units form a palindrome, A B A B … B A B A for 1:1, with the scarcer device
spread as evenly as it goes, so both devices share the row's centre at any
ratio. A dummy finger sits at each end of the row. G is not joined to a drain
inside the cell.

The arguments name, kind, width and length are those of the pair, with the
same refusals. ``units`` and ``ratio`` must be whole positive numbers, and a
palindrome holds at most one device with an odd unit count, so the call refuses
the others (units = 1 and ratio = 1, for example). The ports are DA, DB, G, S
and the body, and the netlist holds one line a unit (ng = 2) and XDUMMY1 and
XDUMMY2.

capacitor_array
---------------

``birch_lattice.primitives.capacitor_array.capacitor_array(name, unit_side,
pairs, units, bottom="VSS")`` draws pairs of capacitors, each of ``units``
square cap_cmim units of side ``unit_side``, in one grid with a ring of dummy
units. Pair p of P takes core rows p and 2P + 1 − p, which are point images of
each other. The two capacitors of a pair alternate along both rows, the left
one first in the lower row and the right one first in the upper row, so every
capacitor has its centroid at the centre of the array.

All bottom plates share one Metal5 sheet on ``bottom``, and the dummies' top
plates are tied to it through a TopMetal1 ring. Each core row holds two
TopMetal2 lines, one for each capacitor of its pair. The left capacitor's
lines leave on the left and the right one's on the right, to a TopMetal1
vertical that carries its pin, with the middle rows' pair innermost.

.. list-table::
   :header-rows: 1

   * - Argument
     - Meaning
     - Refused
   * - name
     - cell and subcircuit name
     - anything but a SPICE name
   * - unit_side
     - side of one unit, µm
     - not a finite number, off the 5 nm grid, or outside the range below
   * - pairs
     - (left net, right net) of each pair
     - empty, not pairs of SPICE names, a repeated net, a net named as
       ``bottom`` or as the dummies
   * - units
     - units of each capacitor, and the core's columns
     - not a whole positive number, or odd, since each of the two rows holds
       half the units of each capacitor
   * - bottom
     - the bottom plates' and the dummies' net
     - anything but a SPICE name

The smallest unit side, 7.4 µm, holds the two TopMetal2 lines of a row with
their TopVia2. The largest is the lesser of the 75 µm of one cap_cmim
(MIM.g) and the side at which the whole array with its ring reaches the
174,800 µm² of MIM that a chip may hold (MIM.gR). ``unit_side_range(pair_count,
units)`` returns the range.

The filter's cb_array is this call with pairs (P1_Ck, P2_Ck) for k = 1 to 4 and
eight units each. Its GDS and netlist are the same, byte for byte, as before
the call existed, so its DRC, LVS and node capacitances stand as they were
signed off with the filter.

Examples
--------

.. list-table::
   :header-rows: 1

   * - Cell
     - Call
     - Arguments
     - Size (µm)
   * - pair_small
     - common_centroid_pair
     - nmos, 1.0 × 0.13 µm, 8 fingers
     - 8.77 × 8.65
   * - pair_input
     - common_centroid_pair
     - pmos, 4.0 × 0.13 µm, 24 fingers (the gm cell's input pair)
     - 16.93 × 14.68
   * - pair_input_ringed
     - common_centroid_pair
     - pair_input inside an n-well guard ring joined to its body at both row
       ends
     - 18.49 × 16.24
   * - mirror_equal
     - interdigitated_mirror
     - nmos, 2.0 × 0.5 µm, units = 4, ratio = 1
     - 16.20 × 5.00
   * - mirror_ratio
     - interdigitated_mirror
     - pmos, 5.0 × 0.5 µm, units = 2, ratio = 2
     - 13.24 × 8.21
   * - array_pair
     - capacitor_array
     - 7.4 µm units, one pair (A, B), 4 units each
     - 58.56 × 35.49
   * - array_quad
     - capacitor_array
     - 13.005 µm units, two pairs, 4 units each
     - 99.27 × 85.12
   * - array_tall
     - capacitor_array
     - 9.0 µm units, three pairs, 2 units each
     - 63.12 × 80.29

The pictures are drawn from the GDS by ``make pictures``
(``birch_lattice.picture``, KLayout's Python module).

.. figure:: primitives/pair_input.png

   pair_input: ABBA over BAAB, PMOS, 24 fingers a device.

.. figure:: primitives/pair_input_ringed.png

   pair_input_ringed: the same pair inside its n-well guard ring.

.. figure:: primitives/pair_small.png

   pair_small: NMOS, 8 fingers a device.

.. figure:: primitives/mirror_equal.png

   mirror_equal: A B A B B A B A with a dummy at each end.

.. figure:: primitives/mirror_ratio.png

   mirror_ratio: B A B B A B, a 1:2 mirror.

.. figure:: primitives/array_pair.png

   array_pair: two capacitors of four units in a ring of 16 dummies.

.. figure:: primitives/array_quad.png

   array_quad: four capacitors of four units.

.. figure:: primitives/array_tall.png

   array_tall: six capacitors of two units.

Centroid check
--------------

``birch_lattice.checks.centroid`` reads the GDS through KLayout's Python module
and shares no code with the generators. It finds every MOS finger (one piece
of GatPoly over Activ) and every MIM unit, and reads each terminal's net from
the labels through the metal and via stack. A device whose two diffusions, or
whose two plates, are on one net is a dummy. The others are grouped by their
nets: gate and diffusions for a finger, top plate for a MIM unit. Each group's
centroid is the area-weighted mean of its devices' centroids.

A cell passes when every two groups' centroids lie within 5 nm (one grid step)
of each other, and the dummies' centroid within 5 nm of that of all matched
devices. A missing or unreadable GDS, a cell with no labels, a terminal on an
unlabelled net or on a net with two labels, a cell with fewer than two matched
groups and a cell without dummies each fail as undecided.

Every example and cb_array pass with both distances at 0.0 nm (``make
centroid`` in the CI run of commit b23ad55, from which the table below is
taken).

.. list-table::
   :header-rows: 1

   * - Cell
     - Groups
     - Common centroid (µm)
     - Dummies
   * - pair_small
     - A, B: 8 fingers, 1.04 µm² each
     - (2.7000, 0.0000)
     - 4 fingers, (2.7000, 0.0000)
   * - pair_input
     - A, B: 24 fingers, 12.48 µm² each
     - (6.7800, 0.0000)
     - 4 fingers, (6.7800, 0.0000)
   * - pair_input_ringed
     - A, B: 24 fingers, 12.48 µm² each
     - (6.7800, 0.0000)
     - 4 fingers, (6.7800, 0.0000)
   * - mirror_equal
     - A, B: 8 fingers, 8 µm² each
     - (8.0700, 1.8100)
     - 2 fingers, (8.0700, 1.8100)
   * - mirror_ratio
     - A: 4 fingers, 10 µm²; B: 8 fingers, 20 µm²
     - (6.3100, 3.3100)
     - 2 fingers, (6.3100, 3.3100)
   * - array_pair
     - A, B: 4 units, 219.04 µm² each
     - (23.7000, 15.7000)
     - 16 units, (23.7000, 15.7000)
   * - array_quad
     - A1, B1, A2, B2: 4 units, 676.52 µm² each
     - (40.5150, 40.5150)
     - 20 units, (40.5150, 40.5150)
   * - array_tall
     - A1 to B3: 2 units, 162 µm² each
     - (18.9000, 38.1000)
     - 20 units, (18.9000, 38.1000)
   * - cb_array
     - P1_C1 to P2_C4: 8 units, 2900.17 µm² each
     - (97.9000, 97.9000)
     - 36 units, (97.9000, 97.9000)

The check prints one line for each group and for the dummies, then the
largest distance between two groups and the dummies' distance from the matched
devices, and ends with ``centroid check passed`` or ``centroid check FAILED``.
A failing cell adds ``CELL: FAIL largest distance …`` or ``CELL: FAIL dummies
…``, which the planted faults below expect.

Planted faults
--------------

Each fault is a patch under tests/faults that ``signoff run`` applies to a copy
of the project before ``make layout``, and ``make centroid`` must then fail with
the words named. A fifth, array_missing_dummy_pair, is aimed at the dummy check
below. Each patch acts on the layout only, so it is caught by the
matching and not by a count.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Expected words
     - Measured
     - By hand
   * - pair_moved_unit
     - the pair's upper row drawn BABA
     - pair_small: FAIL largest distance
     - 510 nm (pair_small), 1530 nm (pair_input)
     - a quarter of a unit pitch each way: 1.02/2 and 3.06/2 µm
   * - mirror_missing_dummy
     - the mirror's right dummy finger removed
     - mirror_equal: FAIL dummies
     - 7480 nm (mirror_equal)
     - half of 17 finger pitches of 0.88 µm
   * - array_moved_unit
     - the first unit of the first left capacitor moved into the ring beside
       it, and its place tied to the ring as a dummy
     - array_pair: FAIL largest distance
     - 2000 nm, dummies 1500 nm (array_pair)
     - a 8.0 µm pitch over 4 units, and over 16 dummies plus the matched
       devices' shift of 1.0 µm
   * - array_missing_dummy
     - the ring's lower left unit left out
     - array_pair: FAIL dummies
     - 1554.9 nm (array_pair)
     - the corner unit's 23.32 µm from the centre over the 15 dummies left

The measured values are printed by ``make centroid`` in each fault's copy
in the CI run of b23ad55,
whose log signoff keeps as build/signoff/primitives/faults/FAULT/command.log.
Both array faults also fail on cb_array, since it is drawn by the same call,
and pair_moved_unit also turns the arrangement tests of tests/test_primitives.py,
which read each row back from the GDS, into failing cases.

Dummy check
-----------

LVS as signoff runs it drops shorted dummies before it matches, so a dummy
cap_cmim unit, whose two plates are on one net, is never compared: array_pair
with one dummy left out of its layout passed ``signoff run --only lvs`` against
its netlist of 16 dummies. ``birch_lattice.checks.dummies`` (``make dummies``)
counts the dummy units of each capacitor array and of cb_array in the GDS,
through the centroid check's reader, and in the committed netlist, and fails
unless both hold the same number of each size on each net. The MOS dummies need
no such check, because their gates sit on the body and LVS compares them: the
mirror_missing_dummy layout fails LVS on the merged width of the dummies.

The planted fault array_missing_dummy_pair leaves out two opposite corners of
the ring. The dummies' centroid stays where it was and the centroid check
passes, while ``make dummies`` prints ``array_pair: FAIL 14 dummy units of
54.76 um2 on VSS in the layout and 16 in the netlist``. The row own:mim_dummies
of signoff/pending names the gap in LVS and this check.

Random argument draws
---------------------

Each call was drawn at random over its whole range, once, in a scratch copy of
the project, and every drawn cell was run through ``signoff run … --only
drc,lvs`` and the centroid check. None failed.

.. list-table::
   :header-rows: 1

   * - Call
     - Seed
     - Draws
     - Range drawn
     - Result
   * - common_centroid_pair
     - 11
     - 30
     - both kinds, width 0.3 to 5 µm and length 0.13 to 1 µm on the grid,
       8 to 32 fingers
     - DRC, LVS and centroid pass on all 30
   * - interdigitated_mirror
     - 11
     - 30
     - both kinds, the same sizes, units 1 to 4 and ratio 1 to 3 where a
       palindrome holds
     - DRC, LVS and centroid pass on all 30
   * - capacitor_array
     - 2026
     - 24 and 2 fixed
     - 1 to 4 pairs, 2 to 10 units, unit side log-uniform over its range with
       both ends drawn, five bottom nets
     - DRC, LVS and centroid pass on all 26

The capacitor draws were split over six configurations, because the kit's deck
sums MIM.gR over one run. Two of them, at the largest side of their counts,
reach 174,788 and 174,793 µm² of MIM and pass alone. An earlier draw of ten of
each MOS call (seed 7) and ten hand-picked edge cases (the least width and
length in both kinds, sizes of an odd number of grid steps, 40 fingers and the
ratios 1:2, 1:4 and 6:1) passed DRC and LVS too.
