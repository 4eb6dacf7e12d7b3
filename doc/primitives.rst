Matched primitives
==================

The library draws three matched primitives for IHP SG13G2, each from one call:
a common-centroid differential pair, an interdigitated current mirror and an
array of cap_cmim capacitors. Two further calls place them in a block: a guard
ring about a cell and routes of equal length from a set of pins. Each call returns a ``birch_lattice.layout.Cell``
with the gdstk cell (``layout``), its schematic netlist (``netlist``) and the
metal and box of each pin (``ports``). The devices are drawn from the project's
own MOS and cap_cmim generators on the project's layer map, and the netlist is
written from the call's arguments through a separate code path, so that LVS
compares two descriptions. No kit cell or PCell is read.

Each call is signed off alone. The example cells below pass DRC, LVS and
extraction in ``signoff run signoff/primitives.toml``. Its centroid bench
reads every matched example back from the GDS and prints the largest distance between
the centroids of its matched groups, which the specification's row centroid
holds to 5 nm. Its pair_offset bench runs each pair example over 40 paired
mismatch seeds, on the extraction and on the schematic, and prints the offset
that extraction adds, which the row pair_offset holds to 1 % of the
schematic's own spread. The rings of the ring examples and the routes of the
route example are judged by the project's ring and LO length checks, which
read the GDS alone.

common_centroid_pair
--------------------

``birch_lattice.primitives.matched.common_centroid_pair(name, kind,
finger_width, length, fingers)`` draws two devices A and B of ``fingers``
fingers each as two rows. Where ``fingers`` is a multiple of 8 the rows are
ABBA over BAAB, each letter a unit of fingers/4 fingers. Where it is 4 more
than a multiple of 8 they are AB over BA, each letter a unit of fingers/2
fingers. Every unit holds an even finger count, so that it begins and ends on
a source. The units of a row share one Activ and their source diffusions, and
a dummy finger sits at each end of each row, with its gate on the body and
both diffusions on S.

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
   * - finger_width
     - width of one finger, µm
     - not a real number, off the 5 nm grid, under 0.30 µm or over 10 µm
   * - length
     - gate length, µm
     - not a real number, off the 5 nm grid, under 0.13 µm or over 10 µm
   * - fingers
     - fingers of each device
     - not a whole positive number, not a multiple of 4, 2 or more than 256

Sizes and counts may be numpy numbers, and every refusal shows the value as it
was passed. The largest finger width and gate length are the kit's 10 µm for
sg13_lv_nmos and sg13_lv_pmos (the technology parameters of the SG13_dev PCell
library). A row holds at most 256 real fingers, the generators' own bound, and
every size is checked before anything is drawn. A count that no arrangement
holds is refused with the nearest counts that draw. Two fingers a device would
make one unit of each device, and two units cannot share a centroid over two
rows.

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

The netlist holds one line a unit (XA1 to XA4 and XB1 to XB4 with
ng = fingers/4, or XA1, XA2, XB1 and XB2 with ng = fingers/2) and one a dummy
(XDUMMY1 to XDUMMY4).

interdigitated_mirror
---------------------

``birch_lattice.primitives.matched.interdigitated_mirror(name, kind,
finger_width, length, units, ratio=1)`` draws two devices that share gate G and
source S in one row. A has ``units`` units and B has ratio·units units, so a
ratio below 1 makes B the smaller device. Each unit is two fingers about its
own drain, and neighbouring units share their source. The units form a
palindrome, A B A B … B A B A for 1:1, with the scarcer device spread as evenly
as it goes, so both devices share the row's centre at any ratio. A dummy finger
sits at each end of the row. G is not joined to a drain inside the cell.

The arguments name, kind, finger_width and length are those of the pair, with
the same refusals. ``units`` must be a whole positive number and ratio·units
must be one too, within 1e-9, so a ratio may be given as a whole number, a
fraction (``fractions.Fraction(1, 4)``) or a float (0.25). A palindrome holds at
most one device with an odd unit count, and the row at most 256 real fingers,
so the call refuses the others (units = 1 and ratio = 1, for example) with the
nearest unit counts and ratios that draw. The ports are DA, DB, G, S and the
body, and the netlist holds one line a unit (ng = 2) and XDUMMY1 and XDUMMY2.

capacitor_array
---------------

``birch_lattice.primitives.capacitor_array.capacitor_array(name, unit_side,
pairs, units, bottom="VSS")`` draws pairs of capacitors, each of ``units``
square cap_cmim units of side ``unit_side``, in one grid with a ring of dummy
units. Each pair takes k couples of core rows, pair 1 the outermost, and the two
rows of a couple are point images of each other. The two capacitors of a pair
alternate along both rows of a couple, the left one first in the lower row and
the right one first in the upper row, so every capacitor has its centroid at
the centre of the array. A couple keeps that only with an even number of
columns, so k is chosen among the counts for which units/k is even, to make the
core (2·pairs·k rows of units/k columns) as square as it goes, the smaller k on
a tie. Two capacitors of 8 units thus make a 4 × 4 core, and cb_array's four
pairs of 8 units an 8 × 8 core with k = 1.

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
     - units of each capacitor
     - not a whole positive number, or odd, since each couple of rows holds
       half of its units in each row, or more than the chip's MIM holds
   * - bottom
     - the bottom plates' and the dummies' net
     - anything but a SPICE name

The smallest unit side, 7.4 µm, holds the two TopMetal2 lines of a row with
their TopVia2. The largest is the lesser of the 75 µm of one cap_cmim
(MIM.g) and the side at which the whole array with its ring reaches the
174,800 µm² of MIM that a chip may hold (MIM.gR). ``unit_side_range(pair_count,
units)`` returns the range. The counts are bounded by the same budget: a grid
whose units with the ring would pass 174,800 µm² at the smallest side is
refused before anything is drawn, with the most units that fit (1,480 for one
pair, since a squarer core needs fewer dummies, and every even count up to 800).
Sizes and counts may be numpy numbers, and every refusal shows the value as it
was passed.

The filter's cb_array is this call with pairs (P1_Ck, P2_Ck) for k = 1 to 4 and
eight units each. Its netlist is the same, byte for byte, as before the call
existed, and its GDS differs only in the name of its unit subcell
(``cb_array$unit``), so its DRC, LVS and node capacitances stand as they were
signed off with the filter. The filter takes units only up to half a chip's
MIM, because its configuration checks cb_array alone and inside npath_filter
in one DRC run, whose MIM.gR sums both.

Sizes that a designer asks for
------------------------------

Three requests show how the arguments map onto a drawn cell. Sizes are in µm,
and the width of a MOS primitive is the width of one finger.

.. code-block:: python

   from fractions import Fraction

   from birch_lattice.primitives.capacitor_array import capacitor_array
   from birch_lattice.primitives.matched import common_centroid_pair, interdigitated_mirror

   # a PMOS pair of W = 10 µm a device in 4 fingers
   pair = common_centroid_pair("pair", "pmos", finger_width=2.5, length=0.13, fingers=4)

   # a 4:1 NMOS mirror, A four units and B one
   mirror = interdigitated_mirror("mirror", "nmos", finger_width=2.0, length=0.5, units=4,
                                  ratio=Fraction(1, 4))

   # two capacitors of 8 units
   array = capacitor_array("array", unit_side=10.0, pairs=[("CA", "CB")], units=8)

   pair.write("pair.gds", "pair.spice")

.. list-table::
   :header-rows: 1

   * - Cell
     - Drawn as
     - Size (µm)
   * - pair
     - AB over BA, units of 2 fingers of 2.5 µm (XA1, XA2, XB1, XB2 at
       w = 5 µm, ng = 2) and 4 dummy fingers
     - 6.73 × 11.65
   * - mirror
     - A A B A A with a dummy finger at each end, units of 2 fingers
     - 10.92 × 5.00
   * - array
     - a 4 × 4 core, two couples of rows, in a ring of 20 dummies
     - 74.16 × 67.09

A pair of 2 or 6 fingers is refused with the nearest counts that draw (4, and
4 and 8), a finger width of 12 µm with the kit's 10 µm, and a mirror of
units = 3 at ratio 1/4 with the nearest unit count (4) and ratio (2/3) that
draw. ``write`` writes the GDS with its subcells and the netlist under a title
line, and ``print(pair.netlist)`` prints the subcircuit as SPICE.

guard_ring
----------

``birch_lattice.primitives.guard_ring.guard_ring(name, inner, kind, net=None,
width=None, clearance=None)`` draws a closed tap ring about a box or a cell. A
substrate ring is ptap in its own band of pSD, and an n-well ring is ntap in a
band of NWell. The band's Activ holds one row of contacts along its middle,
and Metal1 covers every contact with the M1.c1 endcap on all four sides. Each
side is one tap row of ``birch_lattice.devices.tap``, the bottom and top rows
running across the corners, so the Activ and Metal1 bands close. The port is
the bottom side's Metal1, on ``net`` (VSS for a substrate ring and VDD for an
n-well ring unless given), and the netlist is a subcircuit of that one port
with no device.

.. list-table::
   :header-rows: 1

   * - Argument
     - Meaning
     - Refused
   * - name
     - cell and subcircuit name
     - anything but a SPICE name
   * - inner
     - the box (x0, y0, x1, y1) that the ring's hole holds, or a cell, whose
       bounding box is taken out to the grid
     - not four finite numbers on the 5 nm grid, an empty box or cell, a side
       over 2000 µm, a side under the pSD or NWell space (0.31 or 0.62 µm)
       that the deck checks across an empty hole, or a substrate ring's hole
       under the 0.25 µm² of pSD.l
   * - kind
     - ``substrate`` or ``nwell``
     - anything else
   * - net
     - the ring's net
     - anything but a SPICE name
   * - width
     - width of the Activ band, µm; by default the least that holds one
       contact row (0.3 µm)
     - below that, over 10 µm, or off the grid
   * - clearance
     - space added about ``inner`` on every side, µm
     - negative or off the grid; about a cell, anything under the ring's own
       pSD space (0.31 µm) or NWell space (0.62 µm)

The ring's pSD or NWell starts at the edge of its hole. About a box the
contents are the caller's to keep clear, so no clearance is added, and
pair_input_ringed uses that to merge the ring's NWell with its pair's. About a
cell the ring keeps at least the space of its own pSD or NWell from the cell's
bounding box, which clears every layer that the cell can hold there.
``ring_outer(inner, kind, width, clearance)`` returns the outer box without
drawing, for floorplans. The filter's n-well and substrate rings and the ring of
pair_input_ringed are drawn by this call.

Taps
----

``birch_lattice.devices.tap`` draws ptap and ntap rows. ``tap_row(name, kind,
length, net=None)`` is a cell of its own: an Activ row ``length`` µm long and
0.3 µm high with the most 0.16 µm contacts that fit at 0.18 µm spacing and
0.07 µm from its ends, a Metal1 bar over them, pSD about a ptap and NWell
0.24 µm about an ntap. A bar too short for M1.d grows about its contacts. The
port is the bar, on VSS for a ptap and VDD for an ntap unless ``net`` is given.
The length is refused off the grid, over 2000 µm, and below
``least_length(kind)``: 0.635 µm for a ptap, whose pSD must hold 0.25 µm²
(pSD.k), and 0.41 µm for an ntap, whose Activ must hold 0.122 µm² (Act.d). The
kind is refused unless it is ``ptap`` or ``ntap``. signoff's LVS refuses a
schematic that holds no device, so a tap row alone, like a ring alone, is
checked by DRC only, and signed off inside the MOS and ring examples.

The drawing itself is ``tap(cell, kind, activ, cuts, metal=None)``, which places
one row of contacts along the longer side of the box ``cuts`` and a Metal1 bar
over them. The MOS generator's body tie, the body ties of the matched
primitives, rb_array and the rppd examples (``row``), and the four sides of
every guard ring use it. Their layouts are the same, shape for shape, as before
the taps had a module of their own (every example and filter GDS compared
layer by layer after the change).

route_equal
-----------

``birch_lattice.primitives.route_equal.route_equal(name, nets, layers=("Metal3",
"Metal4"), width=0.4, clearance=1.5)`` draws routes of one length from each
net's pin to each of its sinks. ``nets`` maps a net to its pin (x, y) and a list
of sinks, each (x, y) on the first layer or (x, y, metal) to end in a via stack
down to that metal. Every route leaves its pin along x on the first layer,
runs to a column at least ``clearance`` beyond its sink on the far side from
the pin, climbs along y on the second layer to the sink's level and comes back
along x to the sink. A sink straight above or below its pin takes its column
on the −x side.

A route of horizontal offset dx and vertical offset dy is dx + dy + 2c long,
where c is the distance of its column beyond the sink. The longest route at
c = ``clearance`` sets the length L, and every other route takes
c = (L − dx − dy)/2, so sinks nearer the pin go further out. Where L − dx − dy is
an odd number of grid steps the route is one step (5 nm) short. A sink that
ends in a via stack keeps c at least half the line width and half a pad, or a
whole pad where the line is narrower, plus a wide-line space (0.64 µm for a
0.4 µm line), where the stack passes the columns' metal (the first layer above
the second) or the line is narrower than the 0.4 µm pad. The stack's cut and
pads then stay clear of the column's, and no notch is left between two pads
on a narrow line. The call
returns a ``Routes`` cell with ``lengths`` and ``columns`` for each (net, sink
number) and a pin on the first layer at each net's pin, a square of the line
width or of 0.4 µm, whichever is less.

Before it returns, the call measures the space between every two routes on
each metal, pads included, as the larger of the two axis gaps. Routes of two
nets, and two routes of one net apart from their shared line along the pin's
level, must keep the wide-line space (0.24 µm on Metal2 to Metal5, 0.22 µm on
Metal1), and so must a route's line at its pin's level and its line at its
sink's level. Sinks that break it are refused with both named (``LO sink 2 at
(8.1, 5.33) and LO sink 3 at (4.6, 9.33) cannot be reached with equal
lengths``), because their columns or lines would touch and shorten a route.

.. list-table::
   :header-rows: 1

   * - Argument
     - Meaning
     - Refused
   * - name
     - cell and subcircuit name
     - anything but a SPICE name
   * - nets
     - net → (pin, [sinks])
     - empty, a net that is not a SPICE name, a net without sinks, a point
       that is not two finite numbers on the grid within 2000 µm of the
       origin, a sink metal above the first layer
   * - layers
     - the metal along x, the metal along y
     - other than two neighbouring metals of Metal1 to Metal5
   * - width
     - line width, µm
     - under the metals' least width (0.2 µm from Metal2), over 10 µm, off
       the grid, or an odd number of grid steps, which would put a line half
       a step off its points
   * - clearance
     - least distance of a column beyond its sink, µm
     - negative or off the grid

The filter's LO routes are drawn by this call (``floorplan.lo_routes``). Each
phase's pin sits on the centre line at its trunk, and its two sinks are the
Metal1 gate leads of the phase's switch in both paths, 1.27 µm from the gate
bar. The floorplan sets the trunks a pitch of twice the line pitch less the
gate pitch apart, so the four columns that the call chooses fall one line pitch
apart (1.69 µm). All eight routes are 167.74 µm long to their sinks.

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
   * - ring_substrate_small
     - guard_ring
     - substrate ring of the least width about an NMOS of 2 × 1.0 × 0.13 µm,
       at the least clearance, tied to the body B
     - 2.72 × 4.02
   * - ring_substrate_large
     - guard_ring
     - substrate ring 1.0 µm wide, 2.0 µm clear of an NMOS of 6 × 4.0 ×
       0.5 µm
     - 11.76 × 11.80
   * - ring_nwell_small
     - guard_ring
     - n-well ring of the least width about a PMOS of 2 × 1.0 × 0.13 µm, at
       the least clearance
     - 4.74 × 5.66
   * - ring_nwell_large
     - guard_ring
     - n-well ring 1.2 µm wide, 1.5 µm clear of a PMOS of 4 × 5.0 × 0.3 µm
     - 10.00 × 13.22
   * - route_four
     - route_equal
     - one LO pin to the gates of four NMOS switches at unequal distances,
       on Metal3 and Metal4
     - 27.80 × 18.19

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

.. figure:: primitives/ring_nwell_small.png

   ring_nwell_small: a PMOS in an n-well ring of ntap rows, tied to its body
   by a Metal1 bridge.

.. figure:: primitives/ring_substrate_small.png

   ring_substrate_small: an NMOS in a substrate ring of ptap rows.

.. figure:: primitives/ring_substrate_large.png

   ring_substrate_large: a wider band further out.

.. figure:: primitives/ring_nwell_large.png

   ring_nwell_large: a wider n-well ring about a larger PMOS.

.. figure:: primitives/route_four.png

   route_four: four routes of 38.23 µm from the LO pin at the lower right to
   gate heads beside four switches.

Centroid check
--------------

``birch_lattice.checks.centroid`` reads the GDS through KLayout's Python module
and shares no code with the generators. It finds every MOS finger (one piece
of GatPoly over Activ) and every MIM unit, and reads each terminal's net from
the labels through the metal and via stack. A device whose two diffusions, or
whose two plates, are on one net is a dummy. The others are grouped by their
nets: gate and diffusions for a finger, top plate for a MIM unit. Each group's
centroid is the area-weighted mean of its devices' centroids.

A finger wholly inside NWell is read as PMOS and one outside it as NMOS, and a
group holds one kind, so NMOS and PMOS fingers on the same nets form two
groups. The implant is not read, and a finger partly under NWell is
undecided.

A cell passes when every two groups' centroids lie within 5 nm (one grid step)
of each other, and the dummies' centroid within 5 nm of that of all matched
devices. A missing or unreadable GDS, a cell with no labels, a terminal on an
unlabelled net or on a net with two labels, a cell with fewer than two matched
groups and a cell without dummies each fail as undecided.

By default the check reads the top cell of each file and pools its groups.
Primitives placed side by side in a block of their own would then be judged
as one cell, so ``--cell NAME`` (repeatable) checks a named cell of the file
with its own hierarchy and labels, and ``--each`` checks every cell that the
top cell places and that holds fingers or MIM units, each alone. ``--each``
fails as undecided where the top cell draws devices of its own or places none.

``--bench FOLDER`` is the centroid bench of ``signoff/primitives.toml``. It
reads the cell names from the ``.subckt`` lines of ``$SIGNOFF_NETLIST``,
checks FOLDER/CELL.gds for exactly those cells, and prints ``distance_nm``
once for each, the larger of the groups' largest distance and the dummies'
offset. A cell over the limit prints its figure and leaves the verdict to the
row, while an undecided cell, a missing GDS or a netlist without a
``.subckt`` line ends the bench with a non-zero exit, so that no example drops
out unjudged. signoff runs it once, with all eight examples in one netlist.

Every example and cb_array pass with both distances at 0.0 nm (``make
centroid`` in ``.ci/run`` on a clean clone of commit 39f40a7, from which the
table below is taken). pair_input, pair_input_ringed and mirror_ratio read as
PMOS, the other MOS examples as NMOS.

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
of the project before ``make layout``, and the centroid row must then fail on
the example named, through the figure that the centroid bench prints. A fifth,
array_missing_dummy_pair, is aimed at the dummy check below. Each patch acts on
the layout only, so it is caught by the matching and not by a count.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Measured
     - By hand
   * - pair_moved_unit
     - the pair's upper row drawn BABA
     - 510 nm (pair_small), 1530 nm (pair_input and pair_input_ringed)
     - a quarter of a unit pitch each way: 1.02/2 and 3.06/2 µm
   * - mirror_missing_dummy
     - the mirror's right dummy finger removed
     - 7480 nm (mirror_equal), 5720 nm (mirror_ratio)
     - half of 17 finger pitches of 0.88 µm
   * - array_moved_unit
     - the first unit of the first left capacitor moved into the ring beside
       it, and its place tied to the ring as a dummy
     - 2000 nm (array_pair), 3401.25 nm (array_quad), 4800 nm (array_tall)
     - a 8.0 µm pitch over 4 units (array_pair)
   * - array_missing_dummy
     - the ring's lower left unit left out
     - 1554.92 nm (array_pair), 1923.98 nm (array_tall)
     - the corner unit's 23.32 µm from the centre over the 15 dummies left
       (array_pair)

The measured values are the figures that the centroid bench printed in each
fault's copy in ``signoff run signoff/primitives.toml --only spec,faults`` on a
scratch copy of commit 110f3f7 with the bench. The largest of each fault
(1530, 7480, 4800 and 2531.63 nm) is the one that ``.ci/run`` reports on a clean
clone of commit 39f40a7, where the clean examples read 0 nm.
Both array faults also fail on cb_array in ``make centroid``, since it is
drawn by the same call, and pair_moved_unit also turns the arrangement tests of
tests/test_primitives.py, which read each row back from the GDS, into failing
cases.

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

Ring check
----------

``birch_lattice.checks.rings`` (``make rings``) reads the GDS through KLayout's
Python module. Tap diffusion is Activ in pSD outside NWell (ptap) and Activ in
NWell outside pSD (ntap), both less GatPoly. The taps, Cont, the metals and the
vias are connected, without a global substrate net, so a substrate ring must
reach its label by metal. A table in the module gives for each cell its rings
as net, kind and the cells that each guards (patterns of cell names). For each
ring the check takes, among the tap polygons of that kind on that net, the one
whose box holds most guarded cells. The ring passes when that band is one
polygon with a hole, when Metal1 clipped to the band has a hole too, and when
one hole of each holds every placement of the guarded cells.

Metal1 is judged only within the band, so that a bridge into the ring does not
close it. pair_input_ringed joins its ring's Metal1 to the pair's tie bar at
both ends, and its merged Metal1 has two holes when clean and still one with a
10 nm gap beside a bridge. Further holes are allowed. A guarded cell is placed
by the box of its device layers (Activ, GatPoly, Cont, pSD, NWell, SalBlock,
PolyRes, EXTBlock and MIM), because wiring may leave it across the ring: each
filter path ties its VSS rails to the substrate ring with vias on its band.

A missing or unreadable GDS, a top cell missing from the table, a tap band on
no labelled net or on two, a guard pattern that matches no placement and a
guarded cell without device layers each fail as undecided. The check prints a
line for each ring and ends with ``ring check passed`` or ``ring check
FAILED``. ``make rings`` on a clean clone of commit 2ec14c9 printed:

.. list-table::
   :header-rows: 1

   * - Cell
     - Net
     - Kind
     - Diffusion
     - Metal1
     - Guarded cells inside
   * - npath_filter
     - VSS
     - substrate
     - closed
     - closed
     - 6 of 6
   * - npath_filter
     - VDD
     - nwell
     - closed
     - closed
     - 5 of 5
   * - pair_input_ringed
     - VDD
     - nwell
     - closed
     - closed
     - 1 of 1
   * - ring_substrate_small, ring_substrate_large
     - B
     - substrate
     - closed
     - closed
     - 1 of 1
   * - ring_nwell_small, ring_nwell_large
     - B
     - nwell
     - closed
     - closed
     - 1 of 1

Extraction carries no substrate, and an open ring is still joined round its
other sides, so DRC and LVS pass it. The planted fault open_ring
(tests/faults/open_ring.patch, a fault of signoff/npath_filter.toml) cuts a
0.5 µm gap across the left side of the filter's substrate ring. In a scratch
copy of commit 2ec14c9 with the patch, ``signoff run signoff/npath_filter.toml
--only drc,lvs`` found no DRC violation and matched all 153 devices and 13
ports, while ``make rings`` printed ``npath_filter VSS substrate ring FAIL: diffusion open, Metal1
open, 0 of 6 guarded cells inside``.

LO length check
---------------

``birch_lattice.checks.lo_lengths`` (``make lo_lengths``) traces each LO net of
a cell from its pin label over the drawn metals and vias down to the Cont cuts
that land on GatPoly. Each GatPoly polygon that crosses Activ and that the net
reaches is one gate, and the route ends at the centroid of the net's cuts on
it. Every rectangle of the net is reduced to the centre line along its long
axis. A via cut, the overlap of two rectangles on one metal, the pin label and
a gate end each join the centre lines that hold them at one point, with the
point's offset from a centre line added where it lies off it. The length of a
route is the shortest path from the pin to its gate over these lines, measured
for each gate on its own, never as a sum over the net. Via heights are not
counted. Every route of a cell must lie within 1 % of the mean of the cell's
routes.

A shape of the net that is not a rectangle, a missing or repeated pin label, a
net that reaches another LO pin, a cut on GatPoly that crosses no Activ and a
net that reaches more or fewer gates than the module's table lists each fail.
``make lo_lengths`` on a clean clone of commit 2ec14c9 read every route of the
filter at 169.010 µm and every route of route_four at 38.230 µm, so both
spread by 0.000 %. By hand the LO1 route of path 1 is 126.11 µm along its trunk
to the column, 35.06 µm up to the gate level, 6.57 µm back to the gate lead and
1.27 µm along the lead to the middle of the gate bar, 169.01 µm.

.. list-table::
   :header-rows: 1

   * - Net
     - Gate of path 1 (µm)
     - Gate of path 2 (µm)
     - Length, both paths (µm)
   * - LO1
     - (−118.27, 30.78)
     - (118.27, 30.78)
     - 169.010
   * - LO2
     - (−118.27, 33.16)
     - (118.27, 33.16)
     - 169.010
   * - LO3
     - (−118.27, 35.54)
     - (118.27, 35.54)
     - 169.010
   * - LO4
     - (−118.27, 37.92)
     - (118.27, 37.92)
     - 169.010

The planted fault long_lo_route (tests/faults/long_lo_route.patch) takes path
1's LO2 trunk off Metal3 between x = −40 and −35 µm into a Metal4 loop 4.225 µm
deep, 8.45 µm or 5 % more. It passes DRC and LVS too (the same run on its
own copy), and ``make lo_lengths`` prints ``npath_filter LO2 FAIL gate at
(-118.270, 33.160): 177.460 um, +4.348 % from the mean``, while the other seven
read −0.621 %.

Offset after extraction
-----------------------

The pair_offset bench (``birch_lattice.checks.offset --bench netlists``) runs
each pair example alone. Both drains are held at a fixed voltage, the joined
sources are fed by an ideal current source, and the gates sit at one common
mode. The input offset is the differential gate voltage V(GA) − V(GB) at which
the two drain currents are equal. It is found by a secant search in an ngspice
control loop that moves both gates by half the step each way, and that stops
when a step is under 10 nV. Two points under 100 nV apart that give identical
currents also end the search, because the operating point (reltol 1e-7) can
resolve no more. ΔI/g_m is not used, since it reads the extraction low by about
g_m times the source wiring.

.. list-table::
   :header-rows: 1

   * - Cell
     - Tail current
     - Gates and drains
     - Body
     - Smallest V_DS − V_DSsat
   * - pair_small
     - 100 µA (50 µA a side)
     - 0.6 V
     - VSS at 0 V
     - 376.0 mV
   * - pair_input, pair_input_ringed
     - 700 µA (the gm cell's 350 µA a side)
     - 0.24 V (the gm cell's common mode)
     - VDD at 1.2 V
     - 389.1 mV

The bench refuses a cell whose fingers sit less than 50 mV from saturation
in the run without mismatch.

For each seed from 1 to 40 the bench runs three netlists at tt with the kit's
mismatch sections loaded as signoff loads them for a sample (mos_tt_mismatch
and the other _mismatch sections, ``.option seed=N``). They are the "rc"
extraction from ``$SIGNOFF_NETLIST``, the same extraction with every wire
resistor set to 1 mΩ, and a schematic written from the committed netlist. The
figure is taken over the paired differences d_i, extracted minus schematic:

  added_offset_pct = 100 · (|mean(d)| + 3σ(d)) / (|mean(s)| + 3σ(s))

where s are the schematic's offsets and σ is the sample standard deviation
over the 40 seeds. An added offset of either sign gives the same figure.

Pairing
~~~~~~~

The kit draws the mismatch of each instance in the order in which the netlist
expands, and Magic writes one device a finger, so the schematic must be
written alike for seed i to give each device the same draws. The bench lists
the committed netlist's fingers one instance a finger (w/ng each, ng = 1) in
the extraction's order of devices. Each extracted device is matched to a
committed finger by its terminals (drain and source either way round, gate,
body) with the piece suffix of the "rc" nets taken off. The sizes come from the
committed netlist alone. Two further facts of the kit's model shape the
schematic:

- The model draws inside ``.if`` branches, and a device with ``as`` given takes
  a later part of the seed's stream than one without. A paired finger gives
  ``as``, ``ad``, ``ps`` and ``pd`` exactly where its extracted device gives
  ``as``, at the values that the kit computes itself for one finger
  (z1 = 0.34 µm), so that the schematic stays electrically the committed one.
- W and L are drawn with absolute sigmas (4 nm and 2 nm) for each instance,
  whatever its finger count. The committed netlist's instances of six fingers
  would therefore draw a different spread from the extraction's fingers, and
  the bench never runs them.

The bench shows the pairing on every seed before it prints the figure. With
the wire resistors at 1 mΩ the extraction's offsets must agree with the
schematic's within 1 µV, or the cell is refused. The largest difference was
0.0029 µV (pair_small), 0.0058 µV (pair_input) and 0.0061 µV
(pair_input_ringed). Without the pairing, the same test netlist differs by
4.2 to 9.6 mV on seeds 1 to 3, and without the ``as`` branches by 4.4 to
7.6 mV (``test_pairing_shown_on_short_wires_and_missed_without_it``, on a
made-up "rc" netlist of pair_small with its devices shuffled).

Results
~~~~~~~

From ``signoff run signoff/primitives.toml`` on a clean clone of commit
5bc7c7d (SIGNOFF PASS). Offsets are in µV.

.. list-table::
   :header-rows: 1

   * - Cell
     - Schematic mean, σ, |mean| + 3σ
     - Extracted mean, σ, |mean| + 3σ
     - Added mean, σ, |mean| + 3σ
     - Added without mismatch
     - added_offset_pct
   * - pair_small
     - 49.13, 5762, 17330
     - 49.26, 5762, 17340
     - 0.133, 6.24, 18.8
     - 0.381
     - 0.109
   * - pair_input
     - −12.96, 1103, 3322
     - −22.52, 1102, 3328
     - −9.56, 3.26, 19.4
     - −9.52
     - 0.582
   * - pair_input_ringed
     - −12.96, 1103, 3322
     - −22.52, 1102, 3328
     - −9.56, 3.26, 19.4
     - −9.52
     - 0.582

The added offset of pair_input is nearly all systematic (−9.5 µV without
mismatch, 0.29 % of the schematic's |mean| + 3σ), and the ring adds nothing to
it.

Hand figures
~~~~~~~~~~~~

``birch_lattice.primitives.mismatch`` predicts σ of each pair's offset from the
kit's four draws, finger by finger, at each finger's bias. The V_T term is
A_VT/√(WL) and the mobility term A_μ/√(WL) divided by g_m/I_D. The W and L
terms take the kit's own slopes of I_D on the drawn W and L at that bias,
because V_T moves with L at 0.13 µm and the NMOS slope is even negative there.
The operating points are stored in the module and are made again by
``python -m birch_lattice.primitives.mismatch points``.

.. list-table::
   :header-rows: 1

   * - Cell
     - g_m/I_D (1/V)
     - Hand σ (µV)
     - Schematic σ, 40 seeds (µV)
     - Schematic over hand
   * - pair_small
     - 14.27
     - 5555
     - 5762
     - 1.04
   * - pair_input, pair_input_ringed
     - 14.71
     - 1030
     - 1103
     - 1.07

The bench prints the hand σ and the ratio beside its figure, and refuses a
cell whose ratio lies outside a factor of 1.5, so that a factor of two
between them fails the bench.
``test_pairs_come_within_half_again_of_forty_seeds`` holds the stored hand
figures to the same factor. With 1/L in place of the kit's L slope, pair_input would read
0.85 of the 40 seeds.

Planted fault
~~~~~~~~~~~~~

The fault pair_source_strap (tests/faults/pair_source_strap.patch) lifts the
Metal2 source stubs of the first A unit in the pair's upper row off the source
bus and joins each to the bus through one Via2 at either end of a 0.2 µm
Metal3 strap. The strips that B shares are left alone. The layout still passes
DRC, LVS, the rebuilt netlists and the centroid row, so only pair_offset can
catch it. The kit's Magic technology gives 9 Ω a Via2 cut and 88 mΩ/□ for
Metal3, so each lifted strip gains about 19.7 Ω (pair_input) or 18.3 Ω
(pair_small). A strip that carries n of A's N fingers adds ΔR·n²/N² to A's
source, so A gains 0.308 Ω in pair_input and 0.285 Ω in pair_small. The offset
at equal currents is then I_D·ΔR·(1 + η), with η = g_mb/g_m.

.. list-table::
   :header-rows: 1

   * - Cell
     - I_D
     - η
     - Hand (µV)
     - Measured, fault minus clean, without mismatch (µV)
     - added_offset_pct under the fault
   * - pair_small
     - 50 µA
     - 0.116
     - 15.9
     - 16.8
     - 0.228
   * - pair_input, pair_input_ringed
     - 350 µA
     - 0.127
     - 121.4
     - −126.9
     - 4.50

The sign follows the device type, since a PMOS pair with more resistance in
A's source needs a lower V(GA) for equal currents. ``signoff run`` catches the
fault at 4.49886 % (clean clone of commit 5bc7c7d). The hand figures and the
measured ones under the fault were taken in a scratch copy of commit 4336cd8
with ``signoff sim signoff/primitives.toml pair_offset``.

Mismatch of the mirrors and arrays
----------------------------------

``make characterise`` extracts the mirror and array examples with ``signoff
extract`` and runs ``birch_lattice.primitives.characterise`` over the same 40
seeds on the extraction and on the schematic. Each mirror's A side is
diode-connected and fed at the current density of the gm cell's bias mirror
(1.75 µA/µm, so 28 µA into mirror_equal and 35 µA into mirror_ratio), and DB
is held at the diode's voltage without mismatch. Each array's groups are
driven one at a time by 1 V at 1 MHz with every other port at 0 V, and the
capacitance is read from the current. The mirror schematics are paired as
above, and the arrays' are the committed netlists, whose units the extraction
lists in another order, so the array columns are not paired seed by seed.
The figures are not rows of the specification.

The table is build/characterise/table.rst of ``make characterise`` on a clean
clone of commit 5bc7c7d (410 runs, 34 s). σ is relative to the same netlist's
ratio without mismatch, and the shift is the extraction's ratio without
mismatch over the schematic's.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ratio
     - Schematic σ
     - Extracted σ
     - Hand σ
     - Extracted shift
   * - mirror_equal
     - I_B/I_A
     - 3.17 %
     - 3.17 %
     - 3.52 %
     - +0.000 %
   * - mirror_ratio
     - I_B/I_A
     - 0.999 %
     - 0.999 %
     - 1.02 %
     - +0.000 %
   * - array_pair
     - C_B/C_A
     - 0.097 %
     - 0.0931 %
     - 0.0956 %
     - +0.861 %
   * - array_quad
     - C_B1/C_A1
     - 0.0552 %
     - 0.0464 %
     - 0.0544 %
     - −0.010 %
   * - array_quad
     - C_B2/C_A2
     - 0.0587 %
     - 0.0443 %
     - 0.0544 %
     - +0.360 %
   * - array_tall
     - C_B1/C_A1
     - 0.112 %
     - 0.0857 %
     - 0.111 %
     - −0.011 %
   * - array_tall
     - C_B2/C_A2
     - 0.104 %
     - 0.0934 %
     - 0.111 %
     - −0.027 %
   * - array_tall
     - C_B3/C_A3
     - 0.119 %
     - 0.0983 %
     - 0.111 %
     - +0.635 %

The mirrors are extracted with capacitance only and measured at DC, so both
columns agree. The extracted arrays spread less because their wiring adds
capacitance that does not vary. Three array ratios sit 0.36 to 0.86 % off
without mismatch, four to nine times their mismatch σ, because the wiring of
one group of the pair to VSS and the substrate is larger than the other's
(array_pair: 9.0 fF and 3.6 fF on B against 7.5 fF and 2.0 fF on A). In each
row the left net's TopMetal2 line lies on top in the lower row of a couple and
below in the upper one, so the right net's lines run along both edges of the
pair's rows. ``test_both_nets_of_a_pair_lie_alike_in_the_wiring`` compares
the lengths of the two nets' lines and their distances from the edges, and
fails on every example. It stays in as the listed miss miss:array_wiring of
signoff/pending. In a scratch copy, lines that span the whole core with the
left net on top in every row brought every shift to 0.000 % and passed that
test. The repair changes the hand analysis of the array wiring, and with it
the unit of the filter's C_B, so it is left to a change of its own.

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

After the repairs of R45, R46 and R49 (doc/design_review.rst), each call was
drawn again in a scratch copy of commit 110f3f7 with the changed call, and
every cell was run through ``signoff run … --only drc,lvs`` and the centroid
check. None failed, so no draw became a test case.

.. list-table::
   :header-rows: 1

   * - Call
     - Seed
     - Draws
     - Range drawn
     - Result
   * - common_centroid_pair
     - 27
     - 20
     - both kinds, finger width 0.3 to 10 µm, length 0.13 to 10 µm, fingers
       a multiple of 4 from 4 to 64 (12, 20, 36 and 52 among them), rows
       under 250 µm
     - DRC, LVS and centroid pass on all 20
   * - interdigitated_mirror
     - 27
     - 20
     - the same sizes, units 1 to 8, ratios 1/4, 1/3, 1/2, 1, 2, 3 and 4
       where they draw
     - DRC, LVS and centroid pass on all 20
   * - both MOS calls at the bounds
     - none
     - 8
     - a 10 × 10 µm pair of 4 fingers, pairs of 256 and 252 fingers, a
       ringed pair of 12, a 10 × 10 µm mirror at 1/4, mirrors of 64 units at
       1 and of 126 units at 1/63
     - DRC, LVS and centroid pass on all 8
   * - capacitor_array
     - 2027
     - 16
     - 1 to 3 pairs, units 2 to 12 even, unit side 7.4 to 20 µm (seven with
       two couples a pair)
     - DRC, LVS, centroid and dummy check pass on all 16
   * - capacitor_array, squarer cores and the bound
     - none
     - 6
     - 1 pair of 8, 2 of 8, 2 of 16, 1 of 32 and 3 of 36 units, and one pair
       of 1,480 units of 7.4 µm (174,794 µm² of MIM) in a run of its own
     - DRC and LVS pass on all 6

The first capacitor draws were split over six configurations, because the kit's deck
sums MIM.gR over one run. Two of them, at the largest side of their counts,
reach 174,788 and 174,793 µm² of MIM and pass alone. An earlier draw of ten of
each MOS call (seed 7) and ten hand-picked edge cases (the least width and
length in both kinds, sizes of an odd number of grid steps, 40 fingers and the
ratios 1:2, 1:4 and 6:1) passed DRC and LVS too.

The taps, guard_ring and route_equal were drawn in a scratch copy of commit
2ec14c9 with seed 29, 101 cells in all, and run through ``signoff run …
--only drc,lvs``, the ring check and the LO length check. Tap rows and rings
alone were judged by DRC only, because signoff's LVS refuses a schematic with
no device. Six faults turned up, each confirmed by a run of its cell alone,
and each repaired with a test (R67 to R71 in doc/design_review.rst):

.. list-table::
   :header-rows: 1

   * - Call
     - Draws
     - Range drawn
     - Failed
   * - tap_row
     - 20
     - both kinds, 0.3 µm (then the least) to 2000 µm, five with nets of
       their own
     - the least lengths, Act.d and pSD.k
   * - guard_ring about a ringed MOS device
     - 20
     - both kinds, width 0.3 to 10 µm, clearance the least to 2.6 µm, MOS of
       0.3 to 10 µm by 0.13 to 10 µm and 1 to 32 fingers
     - none; the ring check read every ring closed
   * - guard_ring about a box
     - 20
     - both kinds, width 0.3 to 10 µm, holes from the least to 2000 × 3 µm
     - the least substrate hole, pSD.l and Act.e
   * - route_equal through the example switches
     - 20
     - 2 to 5 switches at random places, a random LO pin
     - a single finger shorter than 0.565 µm lost its gate head, and one
       probe of overlapping places shorted D1, S1 and VSS
   * - route_equal with its options
     - 20, and 58 refused
     - Metal3/Metal4, Metal4/Metal3, Metal4/Metal5 and Metal5/Metal4,
       width 0.2 to 10 µm, clearance 0 to 17 µm
     - Pin.f below a width of 0.4 µm, V3.a, V3.b and M3.b where a column
       stood under 0.61 µm from a stacked sink, and lengths 10 to 15 nm long
       at widths of an odd number of grid steps

Every refused route draw was refused with its sinks named. Where a route was
drawn, the LO length check read it within one grid step of route_equal's
length, except at the odd widths.

After those repairs the draws were run twice more. A second round (seeds 29
and 30, a scratch copy of commit 318b277, 240 cells) confirmed every repair
alone and found one more fault: on a line narrower than the 0.4 µm pad, a
stacked sink's pad and its column's pad could stand 0 to 0.21 µm apart and
leave a notch (M3.b), and wide lines with the upper metal along x were refused
although they draw clean (R73). A third round in a scratch copy of commit
084ad82, with that repair, ran:

.. list-table::
   :header-rows: 1

   * - Draws
     - Seed
     - Cells
     - Result
   * - the families above, taps and rings alone by DRC only
     - 30 and 31
     - 120 accepted of each seed (164 and 233 refused, each with its sinks
       or its rule named)
     - DRC and LVS pass on all; the ring check passes on 40 ringed devices
       and the LO length check on 342 routes, each equal to route_equal's
       length
   * - the second round's routed cells drawn again
     - 29 and 30
     - 144
     - DRC, LVS and both checks pass
   * - route_equal alone on every pair of neighbouring metals, 1 to 3 nets
       of 1 to 4 sinks
     - 31
     - 40 drawn, 27 refused
     - DRC passes on all 40
   * - the reproducers of both earlier rounds
     - none
     - 47 drawn, 12 refused
     - DRC and LVS pass on all 47

The route_equal draws alone hold no device, so they had DRC and no LVS, and a
short between two of their nets would not show.
