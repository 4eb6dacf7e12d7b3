npath_filter
============

npath_filter is a bandwidth-extended N-path filter for IHP SG13G2 at 1.2 V and
f_LO = 1 GHz. It subtracts the RF outputs of two 4-path filter-modulators whose
baseband nodes are coupled by four-phase gm cells. In path 1 node k takes
−G_m·v(k−1) and in path 2 it takes +G_m·v(k−1), so path 1 is shifted up and
path 2 down by Δf = G_m/(2π·C_B). The difference H_s = H1 − H2 is a fourth-order
bandpass response about f_LO. The whole block is laid out, clean in DRC and
LVS, and every row of the response bench is met on its extraction at all four
corners. The asymmetry row is met over 40 mismatch samples at tt, and the
two planted faults, wide_gm_cell and half_cb_phase, each fail the row that
they must.

Design point
------------

The design point is resized from the published one (G_m = 2.6 mS,
R_B = 500 Ω, C_B = 5 pF, "A Multiband 4th-Order RF Transmitter Featuring an
N-Path-Filter Modulator with a Switched gm-C Network Achieving 230MHz Signal
Bandwidth", Section III.A). The shape of the response is held by
d = G_m·R = 1.3, where R is the resistance of a baseband node. The bandwidth is
held at the published 230 MHz.

.. list-table::
   :header-rows: 1

   * - Value
     - Design
     - Set by
   * - G_m
     - 2.5 mS
     - f_LO·C_RF/G_m within 2 % for C_RF = 45 fF, which leaves 3.2 % of the
       ±5 % asymmetry row for mismatch
   * - R_B
     - 710 Ω
     - 1/(G_m/d − g_out)
   * - C_B
     - 4.8 pF
     - the 230 MHz bandwidth of H_s at d = 1.3
   * - drawn C_B
     - 4.37 pF
     - C_B less the fixed capacitance of its node at tt, 426 fF on the
       extracted block

Note that R_B is well above d/G_m = 520 Ω. Each gm cell loads its output nodes
with g_out of about 0.5 mS, mostly the g_ds of the NMOS sinks at their 0.24 V
drain, so the node resistance is R_B ∥ 1/g_out = 522 Ω. With R_B = 520 Ω the
node would sit at d = 1.03, and the closed form would give 12.5 dB of rejection
instead of 13.8 dB (row "d with R_B = d/G_m" of the table below). The gm bench reads g_out on the extracted cell as g_out_ms,
0.480 mS at tt against 0.509 mS in the hand analysis (doc/figures/gm_bench.csv,
made by ``make figures``).

The fixed capacitance of a node (one gm input, one gm output, one off switch,
one head of R_B, the node's wiring in the capacitor array and its routes to the
switch, the gm cells and R_B) is subtracted from each C_B, so that every node
holds the design C_B at tt. The hand analysis takes the devices' part from the
kit's operating point of each device and the array's part, 106 fF, from the
array's geometry and the wiring capacitances of the kit's Magic extraction
rules. The routes outside the array, 58 fF, are taken from the extracted block:
the response bench reads the fixed capacitance of each node from the path's
admittance at f_LO, and the route is what remains after the other parts
(section "Layout of the filter"). The extracted c_in alone must not be used as
a node's gate load, because the kit's post-layout model leaves part of the
gate edge capacitance to an extractor that does not add it, and it reads about
17 fF low (finding R18 of "Design review").

Hand analysis
-------------

The table below is printed by ``PYTHONPATH=src python3 -m
birch_lattice.npath.hand`` (the package birch_lattice.npath.hand holds one
module for each part it sizes). ``make figures`` writes it to
build/figures/hand_table.txt, and ``signoff run`` compares that file with the
copy below through its rebuilt check. Each row gives the value, the equation
behind it and its margin to the limit of the specification where there is one.
Rows that start with "model" come from the LPTV model at each corner, fed with
the kit-scaled R_B and C_B, the hand G_m, g_out, R_on, duty and parasitics of
that corner. The half_cb_phase rows predict the centre offset of path 2 when
phase 1 of path 2 is built from half its units, and the wide_gm_cell row the
asymmetry at tt when gm cell XGI of path 1 acts as four cells in parallel
(G_m, g_out and its part of each node's capacitance four times).

.. literalinclude:: figures/hand_table.txt
   :language: text

The published numbers are reproduced by the closed form, except two. The paper
reports 8.6 dB of improvement in rejection over the filter without the gm
network, where the closed form gives 6.8 dB at each filter's own bandwidth and
2.3 dB at the same offset. It also reports a rejection that falls by about
6.6 dB as G_m is tuned from 1.6 to 3.1 mS, where the closed form rises from
11.1 to 14.7 dB. Neither is used as a check.

LPTV model
----------

``birch_lattice.npath.lptv`` models one path as five nodes, the four capacitor
nodes and the RF node. Each node has its C_B plus a fixed capacitance, R_B to
its baseband source, the gm cells' coupling and output conductance, and a
switch with series resistance to RF. The RF node carries the switches' and
wiring capacitance and the load. Within each of the eight intervals of an LO
period (four switch phases and the gaps between them) the circuit is linear
and time-invariant. The model propagates it exactly with matrix exponentials and
solves the periodic steady state for a complex baseband tone directly. Every
value can be given for each phase or each cell, so a bench can feed the model
what it measures at a corner.

.. list-table::
   :header-rows: 1

   * - Check against a hand result
     - Tolerance
   * - full −3 dB width of a path at G_m = 0, 1/(π·R_B·C_B)
     - 2 %
   * - shift of path 1 and path 2, ±G_m/(2π·C_B)
     - 1 %
   * - centre moved by +G·v(k−1) against C_RF = G/f_LO, G = 0.1 mS
     - 5 %
   * - systematic asymmetry at C_RF = 100 fF, f_LO·C_RF/G_m
     - 2 %
   * - H_s at the published point, 231 MHz and 13.8 dB
     - 2 %
   * - bandwidth at 1.6 and 3.1 mS against the paper's 135 and 280 MHz
     - 10 %
   * - bandwidth and shift at ff (rppd 234 Ω/sq, cap_cmim 0.9)
     - 2 %

The RF node floats between phases and holds the last sample, so the conversion
gain of an ideal path is 4·sin(π/4)/π = 0.900 whatever the duty of the
switches. With unequal cells on the I and Q pairs the shift follows their
geometric mean.

Figures of a response
---------------------

``birch_lattice.npath.response`` computes every figure of a sampled response,
for the model, the hand analysis and the benches alike.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - bandwidth
     - the outermost −3 dB crossings relative to the largest sample,
       interpolated in dB; a dip deeper than 3 dB does not split the band
   * - centre of a path
     - the offset where a least-squares fit of 1/H = a + b·δ is least, over
       one bandwidth either side of the largest sample
   * - rejection
     - the largest sample over the larger of |H(f_c − BW)| and |H(f_c + BW)|
   * - rejection gain
     - rejection of H_s less that of the path with the gm cells off, each at
       its own centre and bandwidth
   * - same-offset rejection gain
     - as above, with the reference read at the f_c ± BW of H_s
   * - ripple
     - the peak less the least sample between the outermost local maxima
       inside the band; 0 with one maximum
   * - asymmetry
     - 100·(df1 + df2)/(df1 − df2)

On a 10 MHz grid the largest sample of a single path can sit below its true
peak. The reference bandwidth then reads about 2.4 % wide (130.4 against
127.3 MHz at the published point), while H_s, which is flat at its peak, reads
within 0.3 %.

Schematic of the filter
-----------------------

``build()`` writes netlists/npath_filter.spice, which holds every cell of the
filter. npath_filter contains the two paths, cb_array and the bias, with the
pins of the table below. The nets VBP, VBN and the eight capacitor nodes
P1_C1 to P2_C4 keep their names, so that a bench can probe them.

.. list-table::
   :header-rows: 1

   * - Pin
     - Function
   * - VDD, VSS
     - 1.2 V and ground, VSS is the substrate
   * - IBIAS
     - bias current into the bias mirror, 43.75 µA; 0 A turns every gm cell off
   * - BB_IP, BB_QP, BB_IN, BB_QN
     - baseband phases 0°, 90°, 180° and 270°, shared by both paths
   * - LO1 to LO4
     - 25 % LO phases, LOk closes switch k of both paths
   * - RF1, RF2
     - RF node of path 1 (shifted up) and path 2 (shifted down)

Each path (npath_path1, npath_path2) holds the switch bank and two gm cells on
its four capacitor nodes. rb_array holds the eight R_B, rppd of 4 × 10.67 µm
from each baseband input to its capacitor node. A gm cell pushes G_m·v into
OUTP when INP is at +v and INN at −v, so the sign of the shift is set by the
nodes that its outputs drive.

.. list-table::
   :header-rows: 1

   * - Cell
     - INP, INN
     - OUTP, OUTN in path 1
     - OUTP, OUTN in path 2
   * - XGI
     - C1, C3
     - C4, C2
     - C2, C4
   * - XGQ
     - C2, C4
     - C1, C3
     - C3, C1

cb_array holds the eight C_B, each of eight cap_cmim units of 19.04 µm square
(546.8 fF each at tt in the kit's model), with the top plate on the node and
the bottom plate on VSS, and a ring of 36 dummy units with both plates on VSS.
A test derives the coupling of each path from its netlist and compares it with
the LPTV model's, so a swapped output cannot pass.

Capacitor and resistor arrays
-----------------------------

``birch_lattice.devices.cmim`` draws one cap_cmim: the MIM, a Metal5 bottom
plate 0.6 µm beyond it, a TopMetal1 top plate 0.52 µm inside it, and Vmim on
the TopVia1 rules (0.42 µm cuts 0.42 µm apart, 0.42 µm inside the plate). The
plate stays inside the MIM so that two units can stand at the MIM space of
0.6 µm and still keep the TopMetal1 space of 1.64 µm. A MIM too small for that
gets a plate of the least TopMetal1 width, centred on it. Its SPICE line is
written from the same parameters by a separate function, the top plate first.
Sizes off the grid, under 1.14 µm, or outside 1.3 to 5625 µm² of one device are
refused.

cb_array places the 64 units and the dummy ring in a 10 × 10 grid. Each phase
owns two core rows that are point images of each other, rows 1 and 8 for phase
1 up to rows 4 and 5 for phase 4, and in each row the units of path 1 and path 2
alternate. Every capacitor therefore has its centroid at the array's centre,
and the left half of the array is the mirror image of the right with the paths
exchanged. The bottom plates share one Metal5 sheet on VSS. The dummy units'
plates are one TopMetal1 ring, tied to the sheet by TopVia1 outside the MIMs.
Each core row carries two TopMetal2 lines, each dropping TopVia2 onto its own
units. The lines of path 1 leave on the left and those of path 2 on the right,
to a TopMetal1 vertical for each capacitor in a channel beside the array, which
joins the capacitor's two rows and carries its pin. No unit touches another,
because LVS reads touching MIM units wrongly (IHP-Open-PDK issue "LVS behaviour
with parallel MIM Capacitors").

rb_array places the eight R_B in four rows of two rppd end to end. The left one
of each row is path 1's and the right one, its mirror image, path 2's. Their
inner heads meet on the row's baseband input in the middle, and their outer
heads are the capacitor nodes, path 1's on the left. A dummy row lies below and
above, with every head on VSS, and a substrate tie row lies under the lower
dummy row. The pins of both arrays face the path that they serve.

.. list-table::
   :header-rows: 1

   * - Cell
     - Drawn
     - Hand estimate
   * - cb_array
     - 228.2 × 199.9 µm, 45,615 µm²
     - 228.2 × 199.9 µm
   * - rb_array
     - 24.5 × 30.1 µm, 736 µm²
     - 24.5 × 30.1 µm

The arrays bench runs on the extracted cb_array and rb_array at every corner.
It reads each node's capacitance with a 1 V AC drive at f_LO while the other
seven nodes are AC ground, each in its own copy of the array, and each R_B from
the current of a 10 mV step about the baseband common mode. It also counts the
resistors of the drawn size in the extracted rb_array. The arrays have no
supply, and signoff refuses a deck that does not use the corner's {vdd}, so the
bench is a command (``birch_lattice.npath.array_bench``) that runs its own deck
on the header and the extracted cells that signoff hands it. The table is
doc/figures/arrays_bench.csv, written by ``make figures`` in ``.ci/run`` on a
clean clone of commit 4fc43ef.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ff
     - ss
     - ss_cold
     - Hand, tt
   * - node capacitance, phase 1 (fF)
     - 4493.3
     - 4057.3
     - 4930.1
     - 4927.2
     - 4485.0
   * - node capacitance, phase 4 (fF)
     - 4478.9
     - 4043.0
     - 4915.7
     - 4912.8
     - 4469.6
   * - largest difference of one phase across the paths (%)
     - 0.032
     - 0.035
     - 0.029
     - 0.029
     -
   * - spread of all eight nodes (%)
     - 0.33
     - 0.36
     - 0.30
     - 0.30
     -
   * - R_B, each of the eight (Ω)
     - 708.98
     - 634.97
     - 792.09
     - 771.94
     - 710.01
   * - R_B of the drawn size in the extraction
     - 8
     - 8
     - 8
     - 8
     - 8

Every node lies within 0.3 % of the hand prediction at every corner, and every
R_B within 0.2 %. The two capacitors of a phase differ by at most 0.035 %, far
under the 0.25 % that would show as systematic asymmetry, and all eight differ
by at most 0.36 % because the verticals of the outer phases are longer. Of the
4493 fF of a phase 1 node at tt, 4375 fF is the eight units in the kit's model
and 119 fF the array's wiring in the extraction, against 111 fF in the hand
analysis. At commit df4dd14 that wiring was split into 48 fF to the other
path's node of the same phase (the two lines share each row), 22 fF to the next
vertical in the channel, 28 fF to VSS and 20 fF to the substrate. Extraction
adds no second copy of the MIM's own capacitance. A test takes the hand wiring
from the bench's node capacitance and finds 547.8 fF per unit against the
546.8 fF of 1.5 fF/µm² and 40 aF/µm, so a unit counted twice would fail it.

The recommended rule MIM.gR (at most 174,800 µm² of MIM on a chip) is checked
by the kit's deck on the whole of one run, and the filter's configuration
checks cb_array alone and inside npath_filter in one run. The array therefore
draws units of 7.4 to 29.56 µm, whose 100 units hold at most half of a chip's
MIM, and ``build()`` takes C_B of 3.77 to 11.0 pF with the other arguments at
the design point (the README, section "Building the filter", gives what sets
each end).


Layout of the filter
--------------------

``birch_lattice.npath.floorplan`` assembles npath_filter from the cells above.
The capacitor array sits on top, centred on the vertical centre line. Below it
the two gm cells of each path lie one above the other, the upper one flipped so
that both NMOS sink rows face the gap between them, with rb_array on the centre
line between the paths and the bias above rb_array. An n-well ring surrounds
the gm cells, rb_array and the bias. Each switch bank stands on end beside the
array, its capacitor nodes facing the array, and the LO lines run down outside
it to four trunks under the n-well ring. A substrate ring surrounds the whole
block. Path 2 (npath_path2) is the mirror image of path 1 about the centre line.
The two path cells differ only in which bus each gm output meets, as in the
table of the previous section, so the sign of the shift comes from the wiring
and never from the mirror.

.. image:: npath_filter_layout.png
   :width: 100 %

The picture is made from build/gds/npath_filter.gds by ``make picture``
(``birch_lattice.picture``, KLayout's Python module) at the design point.

Each capacitor node has a Metal3 bus that runs over both gm cells of its path
from its node column to the head of its R_B, on the same row as that head. The
gm inputs and outputs reach their buses on short Metal4 lines. The node columns
are Metal4 lines under the array's TopMetal1 verticals, joined to them through
TopVia1 at the vertical's lower end, and the switch bank's capacitor nodes
reach them on Metal3. Where the array is narrower than the gm band, as for small
C_B, each column moves out from under its vertical on a Metal3 line above the
n-well ring. VBP and VBN run on Metal4 from the middle of each gm cell and meet
the bias on Metal3 lines across the block. IBIAS and the four baseband inputs
come down on Metal4 to pins under the LO trunks.

Each LO phase is one Metal3 trunk that crosses the centre line, where its pin
is, and turns up at each end into a Metal4 line to its switch. The routes are
drawn by ``birch_lattice.primitives.route_equal``, which places the Metal4
lines so that all eight are of one length. The outer LO lines take the higher
trunks, in steps of 1.69 µm out and 1.00 µm up against a gate pitch of
2.38 µm, so every route from the centre line to its gate lead is 167.74 µm long
at the design point. The LO length check (``make lo_lengths``) measures each
route from its pin to the middle of its gate bar in the GDS, 169.010 µm for all
eight on a clean clone of commit 2ec14c9, and holds them within 1 % of their
mean.

.. list-table::
   :header-rows: 1

   * - Figure
     - Drawn
     - Hand estimate
   * - block
     - 256.3 × 274.0 µm, 70,232 µm²
     - 257 × 270 µm, 69,327 µm²
   * - n-well ring
     - 201.7 × 62.2 µm outside, 0.78 µm wide
     -
   * - substrate ring
     - 256.3 × 274.0 µm outside, 0.36 µm wide
     -
   * - second design point (G_m = 2.0 mS, C_B = 4.0 pF, R_B = 943 Ω)
     - 64,131 µm²
     -

The area is the row "area" of ``signoff run`` in ``.ci/run`` on a clean clone
of commit 770bbb8, 12 % under the 80,000 µm² limit. The hand estimate comes
from ``birch_lattice.npath.hand`` (row "block area"), and a test holds it
within 3 % of the drawn width and height. The second design point, with R_B
from the hand analysis's 1/(G_m/d − g_out), was built with ``--gm 2.0e-3
--c-b 4.0e-12 --r-b 942.58`` on a scratch copy of commit 4fc43ef and passed
``signoff run --only drc,lvs`` in a configuration of its own.

The guard rings come from ``birch_lattice.primitives.guard_ring``: a closed
ring of p+ Activ with pSD on the substrate, or of n+ Activ inside an NWell
ring, with one contact row under a closed Metal1 ring and a pin of its net.
The block's VDD pin is on the n-well ring and its VSS pin on the substrate
ring. The gm cells' VDD rails join the n-well ring, and their VSS rails, the
bias, rb_array, the switch banks and the array's Metal5 sheet join the
substrate ring. Extraction carries no substrate coupling, so the rings do not
change any figure below. The ring check (``make rings``) reads each ring from
the GDS and finds both closed about the cells that they guard (clean clone of
commit 2ec14c9). The planted faults open_ring and long_lo_route must fail the
two checks, as described in "Matched primitives", sections "Ring check" and
"LO length check".

The cells inside npath_filter are copies of the signed-off cells without their
labels and pins, so that the extraction sees only the block's own names.

Response bench
--------------

The response bench (build/npath_filter/benches/response.sp) runs the block
twice from the same baseband sources, once with IBIAS and once with IBIAS = 0
as the reference path, each on a VDD source of its own. The replicas sit on a
third supply.

.. list-table::
   :header-rows: 1

   * - Part
     - Gives
   * - gm_cell replica, extracted, at the block's VBP, VBN and baseband common mode
     - G_m, the slope of the differential output current over a ±5 mV .dc sweep
   * - rppd of the R_B size, 10 mV across it
     - R_B at the corner
   * - one cap_cmim unit, .ac at f_LO
     - capacitance of a unit at the corner
   * - one switch, gate at VDD, 10 mV across it
     - R_on at the corner
   * - a 1 A AC current into each capacitor node and RF node of path 1, path 2 and the reference, at the operating point
     - the admittance matrix of each path at f_LO, from which the fixed capacitance and the output conductance of each node and C_RF follow

The replica's bias and common mode are set from the operating point by
``alter``, so the replica takes no part in the transient. The transient runs an
eighth of an LO period past the window, because a run at 1.8 GHz that ended on
LO1's rising edge stopped with a time step of 6e-24 s (finding R22).

Thirty-eight tones of 2 mV with Schroeder phases sit on a 10 MHz grid, the odd
multiples above f_LO and the even ones below, from 10 to 380 MHz, so that no
image lands on a measured tone. A tone above f_LO leads by 90° from each
baseband input to the next and one below lags. The tones reach past f_c ± 1.2·BW
of H_s at every corner, and with the half_cb_phase fault (row "tones of the
response bench" of the table above). The window is 100 LO periods after 21 ns
of settling, the maximum time step 5 ps, and each tone and f_LO fall on exact
bins. LO timing, settling, window and tone grid all follow the f_lo given to
``build()``. The bench stops with an error when the corner sets another
f_lo. The lowest f_lo that ``build()`` takes is twice the highest tone,
760 MHz at the design point, so that no response bin meets a baseband tone.

The post script ``birch_lattice.npath.spectrum`` resamples the waveforms at
2.5 ps, takes the complex response of every tone of RF1, RF2 and the reference
path's RF1 against the tone on BB_IP, and prints every figure of the bench with
the routines above. Each figure is computed on its own, so a figure that
cannot be computed prints nan with its reason and fails its own row only. The
LPTV model is fed what the bench measured at that corner (R_B, the unit
capacitance, G_m, R_on, and the fixed capacitance, output conductance and C_RF
of each path), and the model rows compare the two.

Magic writes one device for each finger, which made one run at tt on the
schematic with Magic's gm cells take 24 min of CPU. The project therefore signs
off its own extractions of gm_cell and of npath_filter: Magic's netlists with
each device's parallel fingers written as m copies of one finger
(``make merged``, finding R20 of "Design review"). Those of npath_filter carry
coupling capacitance only (parasitics "c", the default). With "rc" every net
splits into pieces, so the fingers of one device no longer share their nets
and cannot be merged (section "Response after extraction").

Response after extraction
-------------------------

The table is doc/response_extracted.txt, written by
``PYTHONPATH=src .venv/bin/python -m birch_lattice.npath.figures response
build/signoff/npath_filter`` from the run of ``signoff run
signoff/npath_filter.toml`` in ``.ci/run`` on a clean clone of commit 770bbb8.
The rows come from that run's spec/values.csv, where every row reads
"layout", and the other figures from the post script's output of the same
run. Every row of the bench is met at every corner, and so is the area row
(70,232 µm²). The model rows are fed what the bench measured at each corner.

.. include:: response_extracted.txt

Path 1 sits above f_LO and path 2 below at every corner, and each tone's wanted
sideband stands at least 43.3 dB above its image (61.0 dB on the schematic).
The tones run from −380 to +370 MHz, and f_c ± 1.2·BW of H_s reaches −335.5
and +332.0 MHz at ff, the widest corner. The bench prints how far the tones
reach past f_c ± BW on the nearer side (row "reach of the tones"), 33.7 % of
BW at ff and more elsewhere, against the 20 % that the span needs. At ff the hand analysis puts path 2 of the
half_cb_phase fault 30 % out, where its model needs −380 to +349 MHz (row
"tones of the response bench"), which the tones still cover. The fault itself
reads +29.8 % at ff (section "Planted faults").

Every node holds the design C_B at tt within 0.2 %: eight units of 546.83 fF
in the replica and 417.5 to 430.8 fF of fixed capacitance, against 426 fF in
the hand analysis once its routes are taken from this extraction (finding R29
of "Design review"). Of the hand's parts outside the array, 282 fF at the
plan's first estimate and 320 fF now, the routes from the array to the switch,
the gm cells and R_B are the largest change (58 against 20 fF). C_RF without
the 20 fF load is 19.7 fF at tt in both paths (20.1 fF at ss_cold), so the RF
node holds 39.7 fF against the 45 fF that the hand analysis allows.

The block is extracted with coupling capacitance only (parasitics "c"), and
its fingers are merged. With "rc" Magic splits every net into pieces joined by
4,258 resistors, and the 987 fingers merge only into 871 devices, because the
fingers of one device no longer share their nets. One response run at tt on
that netlist had not finished after 30 minutes of CPU, the time-out that
signoff gives a run (``signoff sim signoff/npath_filter.toml response --corner
tt`` on a scratch copy of commit 4fc43ef with parasitics "rc" on npath_filter),
and the same deck run by ngspice alone was stopped after 142 minutes of CPU
without having finished, against a budget of 120 s and 85 s with "c". "c" therefore stays the sign-off
setting, and no figure of the table above holds the wiring's resistance. The
largest part of it lies between each capacitor node and its R_B: the node's
Metal3 bus (about 100 µm of 0.4 µm line) and its Metal4 column (74 to 118 µm)
come to 38 to 48 Ω in the kit's Magic rules (88 mΩ per square), 5 to 7 % of
R_B, where the gm outputs and the switch join the node along the way. Fed the
measured values of the tt run with 38 or 48 Ω added to R_B, which lumps all
of that wire into R_B, the LPTV model moves both centre offsets by at most
0.13 points, the bandwidth of H_s by −0.4 % and the rejection by +0.25 dB
(``birch_lattice.npath.spectrum.model_filter`` on the tt run folder of that
CI run). The LO lines (168 µm of 0.4 µm line, about 37 Ω) are driven by ideal
sources.

Asymmetry over mismatch
-----------------------

The asymmetry bench (build/npath_filter/benches/asymmetry.sp) runs the
extracted block once, with IBIAS on, and each run is one mismatch sample at
tt. It has no reference block and no replicas, because the row needs only the
two path centres. Settling is the response bench's (21 ns), the window 50 LO
periods (50 ns) and the maximum time step 5 ps. Fifteen tones of 2 mV with
Schroeder phases sit on a 20 MHz grid, the odd multiples above f_LO and the
even ones below, from −280 to +300 MHz. The post script
``birch_lattice.npath.asymmetry`` reads the response of RF1 and RF2 to every
tone as the response bench does, finds each centre with the same routine
(``birch_lattice.npath.response.pole_centre``), and prints df1_mhz, df2_mhz,
asymmetry_pct = 100·(df1 + df2)/(df1 − df2), each with its sign, and the least
sideband suppression.

The plan put four tones about each path's peak. The estimator finds the band
of a path from its −3 dB crossings first, so the tones must reach past both
edges of each path's band. Path 1 at tt spans +16 to +146 MHz, past a tone at
+140 MHz, and under the wide_gm_cell fault it spans +61 to +229 MHz. The hand
analysis therefore counts the tones that reach each path's band with 20 % of
its width to spare, clean and under the fault (row "tones of the asymmetry
bench" of the table above, finding R35 of "Design review"). The tones add
little to the run time, which the 20 ns of settling and the 5 ps step set.

At tt without mismatch the two benches agree. On the same extracted block the
asymmetry bench reads df1 = +79.573 MHz and df2 = −82.579 MHz, and the response
bench +79.586 and −82.529 MHz (−0.02 % and +0.06 %). The asymmetry reads
−1.854 % against −1.816 % from the response bench's centres
(``signoff sim signoff/npath_filter.toml asymmetry --corner tt --samples 0``
at commit 41423f2, and the response bench's tt run in ``.ci/run`` on a clean
clone of the same commit).

Where the mismatch lands
~~~~~~~~~~~~~~~~~~~~~~~~

For a sample signoff loads the kit's mismatch libraries (mos_tt_mismatch,
res_typ_mismatch and cap_typ_mismatch) and sets the sample's seed. Every kind
of device in the block varies, with these terms of the kit's model files.

.. list-table::
   :header-rows: 1

   * - Device
     - In the block
     - Varied per instance
   * - sg13_lv_nmos
     - switches, sinks, bias mirror, stack and cascode
     - V_T by 3.9 mV and mobility by 0.5 % over √(W·L in µm²), W by 4 nm and L by 2 nm
   * - sg13_lv_pmos
     - half tails, input pairs, bias reference
     - V_T by 2.2 mV and mobility by 0.33 % over √(W·L in µm²), W by 4 nm and L by 2 nm
   * - rppd
     - R_B and the degeneration resistors
     - sheet resistance by 1.5 %, less on a larger resistor, and W and L by 0.01 µm
   * - cap_cmim
     - C_B units and the dummies
     - capacitance by 1 % over √(area in µm²)

The W and L terms are drawn once for each instance. The schematic has one
instance a device and the merged extraction one instance with m copies of a
finger, so both draw one W and one L for a whole device and V_T and mobility
by its whole area. Magic's own netlist, with a device for each finger, would
draw them for each finger. A hundred seeds of one rppd of each drawn size
(ngspice with res_typ_mismatch, seeds 1 to 100) give σ of 0.74 % for the
2 × 2.43 µm degeneration and 0.23 % for the 4 × 10.7 µm R_B. Their mean lies
0.56 % and 0.21 % above the value without mismatch, because the kit draws the
sheet term as gauss(1, 1) standard deviations (finding R38).

G_m differs between seeds. The gm bench on the extracted gm_cell and bias
reads 2.4409 mS and 334.83 µA of tail current with seed 1 and 2.4492 mS and
335.33 µA with seed 2. Over 40 seeds G_m spans 2.3939 to 2.4918 mS, with
σ = 0.0207 mS (``signoff sim signoff/npath_filter.toml gm --samples 40`` at
commit 41423f2).

Forty samples
~~~~~~~~~~~~~

The row is met. Over the seeds 1 to 40 at tt the asymmetry has a mean of
−1.89 % and σ = 0.217 %, so mean ± 3σ spans −2.54 to −1.24 % against ±5 %.
df1 is 79.18 MHz with σ = 0.807 MHz and df2 is −82.23 MHz with
σ = 0.782 MHz. The two centres move together, because one bias sets the tail
current of every cell, so the asymmetry spreads far less than either centre.
The figures come from the run of ``signoff run signoff/npath_filter.toml`` in
``.ci/run`` on a clean clone of commit 41423f2, whose spec/values.csv holds
−2.5409 and −1.2418 %. signoff keeps only those two values of a row with
samples, so the histogram is drawn from the 40 samples' post.log files, which
``birch_lattice.npath.spread`` checks against them (finding R37).

.. image:: asymmetry_histogram.png

The spread is predicted by hand in ``birch_lattice.npath.spread`` and compared
with the 40 samples in the table below, doc/asymmetry_spread.txt, written with
doc/asymmetry_histogram.png by ``make spread`` from that run and from
``signoff sim signoff/npath_filter.toml gm --samples 40`` at the same commit.
For small changes δ of the four cells' G_m the asymmetry is
100·(δ1a + δ1b − δ2a − δ2b)/4, so its σ is 50 times the σ of the part of one
cell's G_m that the other cells do not share. The gm bench spreads G_m by
0.846 %, but 0.725 % of it follows the tail current (a slope of 0.318 on a
tail spread of 2.28 %), which the shared bias sets for every cell alike.
The rest, 0.442 %, from the input pair and the degeneration, and the cell's own
half tails (0.109 % by the kit's terms) give 0.455 % for one cell alone. With
the LPTV model's slopes at tt this predicts σ = 0.225 %, against 0.217 %
measured (ratio 0.96). R_B, C_B and the switches add less than 0.01 point
between them.

The mean stands where the charge sharing on the RF node puts it. The hand
analysis's f_LO·C_RF/G_m gives −1.8 % for C_RF = 45 fF, the LPTV model at tt
−1.97 %, and the 40 samples −1.89 %.

.. literalinclude:: asymmetry_spread.txt
   :language: text

Planted faults
--------------

Each fault is a patch under tests/faults whose first lines say that it is a
deliberate test bug. ``signoff run`` applies it to a copy of the project,
rebuilds the netlists and the merged extraction there with ``make netlists
merged``, and runs the row that signoff/npath_filter.toml names. The fault is
caught when that row fails.

.. list-table::
   :header-rows: 1

   * - Fault
     - Change, in layout and netlist
     - Row
   * - wide_gm_cell
     - every device of gm cell A (XGI) of path 1 four times wider: 160
       fingers for each half tail and sink and 96 for each input device at
       gm_cell's finger widths and lengths, and the degeneration rppd 8 µm
       wide, turned across the gap between the cell's columns; the block
       grows to 672.6 × 274.0 µm
     - asymmetry
   * - half_cb_phase
     - C_B of phase 1 of path 2 (P2_C1) from 4 of its 8 units; the four
       farther from the array's centre are tied to VSS as dummies
     - centre_offset_path2

The figures below come from the faults check of the same run of
``signoff run`` in ``.ci/run`` on a clean clone of commit 41423f2. Both faults
are caught.

.. list-table::
   :header-rows: 1

   * - Fault
     - Figure
     - tt
     - ff
     - ss
     - ss_cold
   * - half_cb_phase
     - centre_offset_path2, measured
     - +18.3 %
     - **+29.8 %**
     - +9.3 %
     - +8.7 %
   * - half_cb_phase
     - centre_offset_path2, hand analysis
     - +18.7 %
     - +29.6 %
     - +9.4 %
     - +9.2 %
   * - wide_gm_cell
     - asymmetry, 40 samples, measured
     - **+24.8 to +26.1 %**
     -
     -
     -
   * - wide_gm_cell
     - asymmetry, hand analysis
     - +26.1 %
     -
     -
     -

half_cb_phase moves path 2 out at every corner within 0.5 point of the hand
analysis's LPTV model, and fails the row at ff only, where the clean block
already reads +11.4 %. Under this fault the bench's model rows print no value,
because the halved node holds less than the design C_B and the model refuses
a negative fixed capacitance. Only the fault's own row is judged.

wide_gm_cell moves path 1 out to df1 = 137.0 MHz (mean of the 40 samples,
σ 0.92 MHz), where the model of four cells in parallel puts it at 143.7 MHz,
and leaves df2 at −81.5 MHz. The asymmetry's mean is +25.44 % with
σ = 0.206 %, so mean ± 3σ spans +24.8 to +26.1 %, against +26.1 % in the hand
analysis. With its I cell four times its Q cell path 1 turns elliptically, so
part of each tone leaves on the image: the least sideband suppression reads
−3.4 dB under the fault. The first version of this fault widened every
finger instead, and failed the row by pulling the cell's outputs to 35 mV
(finding R36 of "Design review").

Response on the schematic
-------------------------

This section records the schematic stage at commit df4dd14, before the block
was laid out and C_B was trimmed on its extraction. The table is
doc/response_schematic.txt, written by
``PYTHONPATH=src .venv/bin/python -m birch_lattice.npath.figures response
build/signoff/npath_filter`` from the run of ``signoff run
signoff/npath_filter.toml`` in ``.ci/run`` on a clean clone of commit
df4dd14. The rows come from that run's spec/values.csv and the other figures
from the post script's output of the same run. Every row of the bench is met at
every corner.

.. include:: response_schematic.txt

Path 1 sits above f_LO and path 2 below at every corner, and each tone's wanted
sideband stands at least 61.0 dB above its image. The centre offsets follow
the corner's G_m, as the hand analysis's model rows predict, but read about
2.4 % higher (+10.2 and +13.1 % at ff here, against +7.8 and +11.7 % there).
The drawn C_B leaves room for the 107 fF of the array's wiring, which the
schematic does not hold, so each node carries 2.4 % less than the design C_B
until the block is extracted. The fixed capacitance of a node is 292 fF at tt,
of which the schematic netlist's devices and the extracted gm cells give all
but that wiring and the route to the paths.

Halving the tones to 1 mV once, at tt with the netlists of commit f7c3a2a
(the unit then 19.4 µm and 40 tones), moved no tone's gain in RF1, RF2 or the
reference by more than 0.004 dB, and the rejection by under 0.001 dB
(``signoff sim signoff/npath_filter.toml response --corner tt`` on a copy of
the working tree that became that commit, with TONE_AMPLITUDE set to 1 mV).

One run at f_LO = 1.8 GHz, built with ``--f-lo 1.8e9`` and with the corner's
f_lo set to match on a scratch copy of that tree, is centred at the new LO
(f_c = −2.6 MHz) with df1 = +77.6 MHz and df2 = −83.2 MHz, a bandwidth of
225.5 MHz and 13.5 dB of rejection. Its model rows read 0.26 dB and 2.5 %.
The wider switches put 23.4 fF on RF, against 13.4 fF at 1 GHz. ``build()``
refuses 2 GHz (finding R19).
