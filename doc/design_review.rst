Design review
=============

The plan of the filter ("birch-lattice architecture") has been examined by two
reviews before any block beyond the foundation was built. The first ("Design
review of the plan") looked for failures in ordinary operation, at limits and
mode changes, and in the budgets, and each of its nine findings R1 to R9 led to
a change in the plan. The second raised three cases (R10 to R12) against the
noise bench, the LO length check and the f_LO argument of ``build()``. Steps
refer to the section "Build order" of "birch-lattice architecture".

Findings of the first review
----------------------------

The repository holds the foundation, the gm cell and the filter's analysis so
far. It contains the layer map, the MOS and rppd generators, the netlist
writer, the switch bank with its ``switch`` bench, the gm cell and its bias with
the ``gm`` bench, the hand analysis of the whole filter, the LPTV model and the
routines for the figures of a response. The last column names the run that
covers each row, or the step that will add it.

.. list-table::
   :header-rows: 1
   :widths: 5 27 9 30 29

   * - Row
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - R1
     - The gm coupling sign was reversed. Path 1 wired with +G_m·v(k−1)
       shifts down (df1 ≈ −86 MHz, offset_error_path1 ≈ −204 % at every
       corner).
     - serious
     - Path 1 takes −G_m·v(k−1) and path 2 takes +G_m·v(k−1). The sign is set
       by the wiring, never by the cell orientation.
     - The LPTV test test_coupling_and_rf_capacitance_move_the_centre_alike:
       at G = 0.1 mS the two centres lie below f_LO within 1.6 % of each other
       (limit 5 %), and test_path_one_wiring_moves_against_charge_sharing
       shows path 1's wiring moving the centre up. The schematic response
       bench at tt showing df1 > 0 and df2 < 0 comes with step 2's bench.
   * - R2
     - The LPTV model kept the design R_B and C_B at the corners. At ff the
       reference bandwidth moves by +24 % and df1 by +11 % away from the
       model, so model_frequency fails at ff, ss and ss_cold.
     - serious
     - Replica rppd and cap_cmim in the response deck are measured at the
       corner and passed to the model. Δf_exp keeps the design C_B.
     - The LPTV test test_corner_values_give_the_corner_bandwidth_and_shift
       takes R_B·234/260 and C_B·0.9 and recovers the corner bandwidth and
       shift within 2 %. The hand analysis feeds the model each corner's
       values in the same way. The response bench at four corners (step 3)
       and the model rows (step 4) remain.
   * - R3
     - The CI estimate did not add up. The run times summed to about
       104 CPU minutes, or 52 minutes on two busy cores before the
       primitives.
     - serious
     - 20 ns settling and budgets of 120 s for a response run, 20 s for an
       asymmetry sample and 5 min for noise. The CI table sums to
       65 CPU minutes.
     - One extracted switch run at ss_cold takes 0.4 to 0.5 s of CPU, and
       one extracted gm run about 2.4 s. One response run on the schematic
       (with the extracted gm cells, fingers merged as in R20) takes 40.5 to
       44.3 s of CPU with its post script, the median of two runs at each
       corner, four corners side by side (commit f7c3a2a). DRC, LVS and
       extraction of cb_array and rb_array take 15.1 s of wall time and
       22.4 s of CPU in a configuration of their own (median of three runs on
       two cores, commit df4dd14). With the arrays bench, ``.ci/run`` takes 3 min 36 s under
       ``taskset -c 0,1`` on a clean clone of df4dd14, of which the spec
       check is 119 s and the DRC of all 21 cells 74 s beside it. On the
       extracted block (commit 4fc43ef, fingers merged, parasitics "c") one
       response run with its post script takes 85.5 s of CPU at tt, 92.9 s
       at ff, 81.2 s at ss and 91.5 s at ss_cold, the median of two runs
       each with the four corners side by side (76.8 to 95.4 s over all
       runs), on the decks of the ``signoff run`` of 4fc43ef. The same
       block cut to the asymmetry bench's plan (the block once with IBIAS
       on, 20 ns of settling, a 50 ns window, eight tones)
       takes 15.3 s of CPU, the median of three runs (14.5 to 17.9 s), on a
       scratch deck made from the tt run's deck. ``signoff run --only
       drc,pex`` on npath_filter alone takes 29.4 s of wall time and 48.1 s
       of CPU on two cores (median of three). ``.ci/run`` takes 6 min 53 s
       under ``taskset -c 0,1`` on a clean clone of 770bbb8, of which the
       spec check is 237 s and the DRC of all 22 cells 53 s beside it (10 min
       11 s at 4fc43ef with the rest of the machine loaded). At commit
       41423f2, with the asymmetry bench and the two faults, one asymmetry
       sample with its post script takes 10.8 s of CPU on one pinned core
       (median of three, 9.8 to 11.2 s, the deck of seed 1), against 20 s.
       The 40 samples take 523 s of CPU and 4 min 26 s of wall time
       (``signoff sim ... asymmetry -j 2`` under ``taskset -c 4,5``),
       against 13 min. The wide_gm_cell fault takes 583 s of CPU
       (11.9 s for ``make netlists merged`` and 571 s for its 40 samples)
       and the half_cb_phase fault 198 s (7.3 s and 191 s for the response
       at four corners), against 13 and 8 min, each timed on a scratch copy
       with the patch applied under ``taskset -c 2,3``. ``signoff run`` as a
       whole takes 1,576 s of CPU, 8 min 37 s of wall time on four cores
       (``-j 4`` under ``taskset -c 4-7``). ``.ci/run`` takes 18 min 24 s
       under ``taskset -c 0,1`` on a clean clone of 41423f2, of which the
       spec check is 384 s and the faults check 574 s, while the other six
       cores ran the timings above. At commit b23ad55, with the matched
       primitives, ``.ci/run`` takes 19 min 18 s under ``taskset -c 0,1`` on
       a clean clone. ``signoff run
       signoff/primitives.toml`` alone takes 41.5 s of wall time and 64 s of
       CPU there (drc 15 s, lvs and pex 9 s, the four faults 24 s), and
       ``make centroid`` 3.4 s. At commit 3bb619a, with the dummy check and
       its fault, ``.ci/run`` takes 17 min 1 s under ``taskset -c 0,1`` on a
       clean clone, of which the primitives' faults check is 38 s. At
       commit 39f40a7, with the centroid bench and the generators' examples
       checked with the primitives, ``.ci/run`` takes 16 min 8 s under
       ``taskset -c 0,1`` on a clean clone with an empty HOME, of which the
       primitives' spec check is 11 s and their faults 29 s, and the
       filter's spec check 308 s and its faults 428 s. At commit 5bc7c7d
       one run of the pair_offset bench for all three pairs (366 ngspice
       runs on two workers) takes 107.4 s of CPU and 54.0 s of wall time on
       two pinned cores (median of three, 105.9 to 107.9 s of CPU), and
       ``signoff run signoff/primitives.toml`` 2 min 18 s of wall time on a
       clean clone, of which the spec check is 69 s and the six faults 68 s.
       ``.ci/run`` then takes 17 min 15 s under ``taskset -c 0,1`` on a clean
       clone of 4038de7 with an empty HOME, of which the primitives' spec
       check is 63 s and their faults 80 s, and the filter's spec check
       258 s and its faults 454 s. That run failed only in the lock check,
       on the pending row own:array_wiring, which the locked list does not
       allow and which is now miss:array_wiring (R59). With the ring and
       LO length checks, the five new examples and the faults open_ring and
       long_lo_route, ``.ci/run`` takes 15 min 32 s under ``taskset -c 0,1``
       on a clean clone of b69500d with an empty HOME, of which pytest is
       114 s, the primitives' spec check 64 s and their faults 77 s, and the
       filter's spec check 252 s and its four faults 364 s. Every figure is
       inside its budget.
       ``.ci/run`` is timed under ``taskset -c 0,1`` in every issue that
       adds runs.
   * - R4
     - half_cb_phase could pass at every corner. At ff, about 190 fF of fixed
       capacitance on each baseband node and the C_RF term left the faulty
       path 1 at +16 to +18 %, inside the 20 % band.
     - serious
     - Each C_B is drawn as the design value minus its node's fixed
       capacitance. The fault moved to phase 1 of path 2, where the C_RF term
       adds. The hand analysis predicts the faulty figure at every corner.
     - The hand analysis predicts the faulty centre_offset_path2 from the
       LPTV model at every corner: +18.7 % at tt, +29.6 % at ff, +9.4 % at ss
       and +9.2 % at ss_cold, against +1.8, +11.5, −6.3 and −6.6 % for the
       clean path (``PYTHONPATH=src python3 -m birch_lattice.npath.hand``,
       table doc/figures/hand_table.txt). The half_cb_phase fault in
       ``signoff run`` reads +18.3, +29.8, +9.3 and +8.7 % on the extracted
       block and fails the row at ff only ("npath_filter", section "Planted
       faults", from ``.ci/run`` on a clean clone of 41423f2).
   * - R5
     - The gm cell had no headroom window at ss and ss_cold. With a 24 µm
       input pair and 0.3 V common mode at 1.08 V the stack needs 1.155 V,
       and the half tail sits 84 to 116 mV below saturation.
     - serious
     - 96 µm inputs, 200/0.5 µm tails and sinks, 0.24 V common mode and
       drift within 15 mV, for a window of at least 40 mV at every corner.
       Otherwise the topology must change, and the new one needs a review
       before it is built.
     - The gm bench on the extracted gm_cell and bias prints the least
       V_DS − V_DSsat of every device. It reads 110 mV at tt, 134 mV at ff,
       74 mV at ss (the sinks) and 67 mV at ss_cold (the bias cascode), with
       a common-mode drift of 2.3, 8.0, −5.3 and 2.3 mV (``make figures`` at
       commit ea2e68b, table doc/figures/gm_bench.csv). The hand analysis
       gives a window of 125 mV or more at every corner after the drift and
       the 13.4 mV multitone peak. The topology stayed as planned. The bias
       mirror needed a cascode on the copy of IBIAS, because without it the
       copy's drain sat near 0.68 V against 0.32 V on the diode and the
       tails ran 28 % above the sinks at tt, a drift of 60 mV. Tests compare
       the hand G_m, headroom, drift and node capacitance with an ngspice
       operating point of the schematic at tt and ss_cold.
   * - R6
     - The pair offset comparison passed or failed by chance. With 40
       unpaired samples each, a correct pair passes 50 % of equally good
       layouts and 13 % of layouts 20 % worse.
     - serious
     - Samples are paired by writing the schematic in the device order of the
       extraction, with a test that shows equal draws. If the pairing cannot
       be shown, the check is listed as unmet.
     - The pairing test and the offset comparison in CI with a case just past
       its bound (step 5). Built as R54 and R55.
   * - R7
     - gm_current counted the replica gm cell. A 2.8 mA network reads 3.5 mA
       because the replica shares VDD.
     - moderate
     - The block under test has its own VDD source, and gm_current reads only
       that source and IBIAS.
     - A test of the figure on a deck with a known extra load (step 2) and
       the response bench at every corner (step 3).
   * - R8
     - The LPTV bandwidth test expected half the defined width. At G_m = 0 a
       model written to the figure table fails a test of 1/(2π·R_B·C_B) by
       100 %.
     - moderate
     - The bandwidth is the full −3 dB width, 1/(π·R_B·C_B) = 127.3 MHz at
       the published point. One routine serves the benches and the model.
     - The LPTV test test_full_width_without_coupling_is_one_over_pi_r_c
       holds the width at G_m = 0 to 1/(π·R_B·C_B) within 2 %. The same
       routine (``birch_lattice.npath.response``) serves the model and the
       hand analysis, and will serve the benches.
   * - R9
     - An uncaught fault was said to stay pending, but a fault row cannot
       stand at a release. Only an out-of-reach row of the specification can.
     - moderate
     - An uncaught fault blocks the release until a change that makes the
       design or the check more accurate catches it.
     - ``signoff run --release`` before every release.

The first review also looked at two further claims and did not take them. A
fault row that the project drops can be listed again later, because the lock
allows any row that matches a locked one. The item ROW/schematic is allowed for
every locked row ROW, so the schematic stage can land with its misses listed.

Cases of the second review
--------------------------

A second review of the plan and the specification ("Cases from a second review
of the plan") found three cases by reading alone. The parts they concern are
not built yet (the noise bench, the lo_lengths check, and ``build()`` with an
f_LO other than 1 GHz). Only R10 could be simulated in part, on the switch
bank. Each row gives the rule that the part must follow when it is built, and
the step that adds the part together with its test. Each rule also stands in
the reason of the part's row on signoff/pending.

R10 was run as far as the switch bank allows. The ``switch_noise`` bench holds
switch 1 of the extracted switch_bank on, with 4.8 pF on each capacitor node and
the 20 fF load on RF, and reads the noise PSD at RF at 1 GHz with ``.noise``.
The conducting switch alone gives 4.2 aV²/Hz at tt, 2.6 at ff, 8.9 at ss and
5.2 at ss_cold, against the bound of 0.82 aV²/Hz, so the case holds for this
design (``make figures``, which runs ``signoff sim signoff/npath_filter.toml
switch_noise``; the table is doc/figures/switch_noise.csv). The bench reads
4kT·R within 3 % when an ideal resistor stands in for the bank, which is a test.
The bound is the simulated noise at V_RF,1 at one bandwidth offset in "A
Multiband 4th-Order RF Transmitter Featuring an N-Path-Filter Modulator with a
Switched gm-C Network Achieving 230MHz Signal Bandwidth", Section III.A. Meeting
it at tt would need R_on below about 45 Ω, five times the present switch width.
The four switches would then put about 65 fF on RF, well past the 45 fF C_RF
budget of the asymmetry row, so the stretch noise row is expected to stay unmet.

.. list-table::
   :header-rows: 1
   :widths: 5 14 28 8 28 17

   * - Row
     - Plan sections
     - Failing case
     - Severity
     - Rule for the part
     - Step
   * - R10
     - Figures (noise row and stretch noise run), Benches
     - The noise bench places trnoise sources only for R_B and the gm cell
       outputs. An ngspice transient adds no device noise, so the switches
       are noiseless. The conducting switch sits in series between C_B and the
       45 fF RF node, and its noise reaches RF1 nearly unfiltered at
       f_c ± BW. The plan allows several hundred ohms of R_on, and even with
       a noiseless R_B and gm cell the bound needs R_on below about 50 Ω. The
       bench can pass while the block sits near 7 aV²/Hz.
     - serious
     - The noise bench must include the channel noise of every switch while
       it conducts, for example a current source of density 4kT/R_on across
       each switch, gated by its LO. If the row then fails, it is reported
       as unmet and its limit stays as it is.
     - Step 7, the noise bench
   * - R11
     - Layout checks (lo_lengths), Filter floorplan
     - lo_lengths sums the whole centreline length of each LO net, but each
       net is a trunk that splits to two switches. Two nets with a 200 µm sum
       can reach their switches over 150 µm and 120 µm and pass. Two nets with
       equal 150 µm routes can sum to 200 µm and 230 µm and fail. Unequal
       branches within one net are not seen.
     - serious
     - The check measures the centreline length from each LO pin to each
       switch gate separately, and all eight lengths must lie within 1 % of
       their mean. Its tests include equal sums with unequal pin-to-switch
       lengths, and unequal branches within one net.
     - Step 6, the LO length check
   * - R12
     - Operating conditions, Benches, Hand analysis and resizing (build)
     - The decks take f_lo from the locked corner parameters (1 GHz)
       whatever f_lo ``build()`` is given. For 2 GHz with G_m = 2.5 mS and
       C_RF = 45 fF, the bench sees a systematic asymmetry of 1.8 % instead
       of 3.6 %. With 3σ = 2.5 % the row reads 4.3 % and passes, while the
       true figure is 6.1 %. Taking only the argument fails too, because the
       210 ps top and 250 ps steps do not fit a 500 ps period, and 100 periods
       give 20 MHz bins that miss the 10, 30 and 50 MHz tones.
     - serious
     - LO period, pulse top, phase delays, window and tone grid are derived
       from the f_lo of ``build()``, with non-overlapping phases and every
       tone on an FFT bin. ``build()`` stops with an error when the corner's
       f_lo differs. One schematic test runs at another f_LO with matching
       corner parameters.
     - Step 2, ``build()`` and the schematic response bench. The asymmetry
       bench follows the same rule at step 4. The switch benches already
       follow it: they read C_RF and noise at the f_lo given to ``build()``,
       and a run whose corner sets another f_lo stops with an error (a test
       runs both orders).

Findings of the hand analysis
-----------------------------

Writing the hand analysis and the LPTV model of the filter turned up three
points in which the plan's numbers do not hold for the design (R15 to R17), and
sizing the switches of ``build()`` for its own f_lo a fourth (R19). Each is now
part of the design, and the table of the hand analysis
(``PYTHONPATH=src python3 -m birch_lattice.npath.hand``, copied to
doc/figures/hand_table.txt by ``make figures``) shows the result at 1 GHz.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - Row
     - Finding
     - Change
     - Covered by
   * - R15
     - The plan sets R_B = d/G_m = 520 Ω and leaves out the gm cells'
       output conductance. Each node also carries one gm output of about
       0.5 mS, mostly the g_ds of a sink at its 0.24 V drain, so the node
       would sit at d = 1.03 and the closed form would give 12.5 dB of
       rejection instead of 13.8 dB (row "d with R_B = d/G_m" of the hand
       analysis's table).
     - R_B = 1/(G_m/d − g_out) = 710 Ω, which leaves the node at 522 Ω and
       d = 1.3. The gm bench now reads g_out on the extracted cell, 0.480 mS
       at tt against 0.509 mS in the hand analysis (doc/figures/gm_bench.csv, ``make
       figures``). The common-mode drift grows with R_B, to 10.9 mV at ff on
       the extracted cell, inside 15 mV.
     - A test of the hand g_out against the schematic's ngspice run at tt
       (within 15 %), and the LPTV model with g_out at every corner.
   * - R16
     - The plan says that at the same absolute offset the ideal
       fourth-order response beats the second-order one by at most 3 dB for
       any d. That holds only from d of about 0.85 upwards. Below it the
       difference grows towards 4.2 dB as d goes to 0.
     - None, because the rejection_gain row is taken at each filter's own
       bandwidth and the design sits at d = 1.3 (2.3 dB).
     - test_same_offset_gain_stays_under_3_db_only_from_d_near_one.
   * - R17
     - Eight time constants of R·C_B at the design point are 20.03 ns, just
       over the plan's 20 ns of settling.
     - The hand analysis gives the settling as eight time constants rounded
       up to whole LO periods, 21 ns, for the response bench to take.
     - test_settling_covers_eight_time_constants_in_whole_periods.
   * - R19
     - ``build()`` sized the switches for 1 GHz whatever f_lo it was given.
       Sized by the hand analysis's rule for the given f_lo (R_on·C_RF within
       75 % of a tenth of the quarter period at ss_cold, C_RF = 45 fF), the
       switch can follow f_lo only up to 1.90 GHz, where the widest switch
       whose bank fits beside the 20 fF load (two fingers of 4.4 µm, 24.5 fF)
       reaches its limit. At 2 GHz the rule needs two fingers of 4.7 µm, whose
       bank of 26.2 fF leaves no room in C_RF.
     - ``build()`` sizes the switches for its f_lo and refuses an f_lo above
       that limit, and below 630 MHz, where the response at the design point
       (three times Δf plus the path bandwidth on either side of f_lo) would
       reach 0 Hz. A filter at 2 GHz needs a smaller C_RF, which the asymmetry
       budget f_LO·C_RF/G_m asks for as well.
     - tests/test_build.py, run by ``make check``.

Findings of the gm bench
------------------------

The gm bench reads the input capacitance of one gm cell at tt as
c_in = 80.2 fF on the schematic and 69.3 fF on the extracted cell
(``signoff sim signoff/npath_filter.toml gm --corner tt --schematic`` and the
same command without ``--schematic``, commit 7db3490). G_m is 2.452 mS in both
runs. Extraction only adds capacitance, so the drop was traced to the model of
the input pair. The schematic gives each input as one sg13_lv_pmos with
w = 96 µm, l = 0.13 µm and ng = 24. The extraction
(``signoff extract signoff/npath_filter.toml gm_cell``, which writes
build/extracted/gm_cell.spice) lists 24 devices of one 4 µm finger on each
side, with explicit ad, as, pd and ps and with pre_layout=0 on every device.

The bench drives the two gates in antiphase and holds both outputs at AC
ground, so c_in = C_gd + C_gb + (1 − k)·C_gs, where k is the part of the gate
voltage that the source follows through the degeneration. The experiment holds
one input device at the operating point of the schematic run at tt
(V_G = 0.24 V, V_S = 0.785 V, V_D = 0.24 V, V_B = 1.2 V, I_D = 329.1 µA) and
reads the gate current at 1 GHz with the AC source on one terminal at a time.
Each deck is run as ``ngspice -b DECK`` beside a copy of the kit's .spiceinit,
with PDK=ihp-sg13g2. The deck for C_gs of the schematic device is::

   input device capacitances at 1 GHz
   .lib cornerMOSlv.lib mos_tt
   .temp 27
   xi1 d g s b sg13_lv_pmos w=96u l=0.13u ng=24 pre_layout=1
   vg g 0 dc 0.24 ac 0
   vs s 0 dc 0.785112 ac 1
   vd d 0 dc 0.24 ac 0
   vb b 0 dc 1.2 ac 0
   .control
   set num_threads=1
   ac lin 1 1e9 1e9
   let c_gs = imag(i(vg)) / (2 * pi * 1e9) * 1e15
   echo "c_gs_ff = $&c_gs"
   .endc
   .end

C_gd and C_gb take the AC source on vd and vb instead, and C_gg takes it on vg
with the sign reversed. The one-finger rows replace xi1 by the 24 devices on
INP of build/extracted/gm_cell.spice, with pre_layout as given. The rows marked
lov or dlq use a scratch copy of the kit's sg13g2_moslv_parm.lib in which
pre_layout acts on that parameter of sg13g2_lv_pmos_psp alone. The model card
shortens the overlap length lov by 8.85 nm and lowers the charge length offset
dlq by 30 nm when pre_layout=0, and its outer fringe cfrw is 1e-16/ng.

.. list-table:: Input device at 1 GHz, tt, in fF
   :header-rows: 1
   :widths: 52 12 12 12 12

   * - Input device
     - C_gs
     - C_gd
     - C_gb
     - C_gg
   * - one device, ng = 24, pre_layout=1 (as in the schematic)
     - 66.46
     - 36.03
     - 5.79
     - 108.28
   * - 24 one-finger devices, extracted ad, as, pd, ps, pre_layout=0 (as
       extracted)
     - 47.41
     - 33.02
     - 2.64
     - 83.07
   * - 24 one-finger devices, extracted ad, as, pd, ps, pre_layout=1
     - 75.69
     - 45.27
     - 5.79
     - 126.75
   * - 24 one-finger devices without ad, as, pd, ps, pre_layout=1
     - 75.69
     - 45.27
     - 5.79
     - 126.75
   * - one device, ng = 24, pre_layout=0
     - 38.17
     - 23.78
     - 2.64
     - 64.60
   * - one device, ng = 24, pre_layout=0 on lov only
     - 52.48
     - 23.12
     - 5.79
     - 81.39
   * - one device, ng = 24, pre_layout=0 on dlq only
     - 52.15
     - 36.69
     - 2.64
     - 91.49

The cell figures below come from decks with the gm bench's sources, its bias
cell and its c_in, c_out and c_node expressions around each variant of the
gm_cell netlist, run in the same way. The schematic and extracted netlists are
the cells.spice files of the two ``signoff sim`` runs above, and the deck
reproduces both bench readings. k is the real part of v(SP)/v(INP) at 1 GHz.

.. list-table:: gm cell at 1 GHz, tt
   :header-rows: 1
   :widths: 48 13 13 13 13

   * - gm_cell netlist
     - c_in (fF)
     - k
     - c_out (fF)
     - c_node (fF)
   * - schematic
     - 80.22
     - 0.422
     - 177.78
     - 258.01
   * - schematic, input pair pre_layout=0
     - 48.50
     - 0.422
     - 164.76
     - 213.26
   * - schematic, input pair pre_layout=0 on lov only
     - 59.25
     - 0.422
     - 164.69
     - 223.94
   * - schematic, input pair pre_layout=0 on dlq only
     - 69.48
     - 0.422
     - 177.85
     - 247.33
   * - schematic, input pair as the 24 extracted fingers a side,
       pre_layout=1
     - 94.78
     - 0.422
     - 187.14
     - 281.92
   * - as above, pre_layout=0
     - 63.07
     - 0.422
     - 174.11
     - 237.18
   * - extracted
     - 69.28
     - 0.420
     - 235.00
     - 304.28
   * - extracted, input fingers pre_layout=1
     - 101.04
     - 0.421
     - 248.08
     - 349.11
   * - schematic devices with the extracted wiring capacitors and bias
     - 86.49
     - 0.420
     - 225.00
     - 311.49

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - Row
     - Finding
     - Change
     - Covered by
   * - R18
     - The extracted cell reads c_in 10.9 fF below the schematic because the
       extraction writes pre_layout=0 on every device. For the input pair
       that takes 31.7 fF out of c_in, 21.0 fF through the overlap length lov
       and 10.7 fF through the charge length dlq, mostly as C_gs and C_gd.
       The kit's pre_layout switch leaves this gate edge capacitance to the
       extractor, but the kit's Magic rules (ihp-sg13g2-extract.tech) hold no
       capacitance from a gate to the diffusion of its own device, and the
       extraction puts only 2.9 fF between INP and SP and OUTN. Two terms
       work the other way. Each finger is extracted as a device with ng = 1,
       so the outer fringe cfrw = 1e-16/ng is counted once a finger instead
       of once a device (+14.6 fF), and the wiring adds 6.2 fF. The junctions
       and the follow of the source take no part. The extracted fingers add
       up to the kit's ad, as, pd and ps for ng = 24 (18.24 and 19.44 pm²,
       105.12 and 113.72 µm), the gate capacitances do not move when those
       are dropped, and k is 0.422 against 0.420.
     - None to the schematic netlist or the bench, which both read their
       netlists correctly. The drawn C_B is trimmed against the extracted
       c_node, 304.3 fF at tt. The extracted wiring adds 47.2 fF to c_out,
       which the schematic cannot see, and the two model terms leave the
       extracted c_node within 7.2 fF (0.15 % of C_B) of the kit's pre-layout
       devices on the same wiring. The extracted c_in must not be taken alone
       as the gate load of a node, because it lies 17.2 fF below that
       reference. Checks of the hand gate capacitance stay on the schematic.
     - The runs of the two tables above, on the netlists of
       ``signoff sim signoff/npath_filter.toml gm --corner tt`` with and
       without ``--schematic`` at commit 7db3490.

Findings of the response bench
------------------------------

Writing the response bench and running it on the schematic at four corners
turned up three points, and each is now part of the design.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - Row
     - Finding
     - Change
     - Covered by
   * - R20
     - Magic writes one device for each finger, 208 in gm_cell. On the
       schematic stage signoff supplies the extracted gm_cell for the
       replica, and ngspice keeps that first definition for the block's eight
       gm cells too, so one response run at tt took 23 min 59 s of CPU
       (``signoff sim signoff/npath_filter.toml response --corner tt`` on the
       working tree before f7c3a2a). The same run with the schematic gm cell
       took 1.2 s for its first 2 ns against 31 s. The extracted block of the
       next step has the same count. Fingers merged into one device with
       ng are no substitute, because the kit divides the outer fringe cfrw by
       ng, which takes 63 fF off a node (304.3 against 241.1 fF of c_node in
       the gm bench at tt).
     - The project signs off its own extracted gm_cell (``extracted`` in its
       [[cell]]), Magic's netlist with each set of parallel fingers written
       as m copies of one finger with the mean area and perimeter of its
       fingers (``birch_lattice.extraction``, ``make merged``). signoff
       compares it with the schematic and with Magic's capacitance. The gm
       bench reads every figure to six digits as on Magic's netlist
       (doc/figures/gm_bench.csv did not change), and a response run at tt
       takes about 41 s.
     - tests/test_extraction.py: the gm bench on both netlists of the
       committed extraction agrees within 1e-5, the ng form loses 63 fF,
       and fingers of other nets, length, width or finger count stay apart.
   * - R21
     - The plan's tones reached ±300 MHz, but the hand analysis's model puts
       f_c ± 1.2·BW of H_s at −341 to +338 MHz at ff, and at −382 to
       +350 MHz with the half_cb_phase fault. Tones up to 400 MHz in turn
       put the lowest response bins of an f_LO under 800 MHz on baseband
       tones.
     - The hand analysis derives the tone count from that reach at every
       corner with and without the fault, 40 tones at the design point
       (their peak of 15.3 mV enters the common-mode window). ``build()``
       refuses an f_lo that is not above twice the highest tone, 800 MHz at
       the design point.
     - test_plan_tones_reach_past_the_band_at_every_corner,
       test_tone_count_takes_the_odd_and_even_side_each and
       test_tones_keep_clear_of_baseband.
   * - R22
     - At f_lo = 1.8 GHz the transient stopped at its last point with a time
       step of 6e-24 s, reported at the replica's input source. The run ended
       exactly on LO1's rising edge, 217 LO periods in, and ngspice could not
       place the two nearly equal breakpoints.
     - The transient ends an eighth of an LO period past the window, which
       mended the run. The replica's bias and common mode are now held by
       sources set from the operating point, because the plan's B sources
       followed the block through the transient for nothing. That change
       alone did not mend the run.
     - The 1.8 GHz run of doc/npath_filter.rst, section "Response on the
       schematic".

Findings of the arrays
----------------------

Drawing the cap_cmim generator and the two arrays, and running the arrays bench
on their extraction at four corners, turned up five points. Each is now part of
the design.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - Row
     - Finding
     - Change
     - Covered by
   * - R23
     - The array's own wiring puts about 119 fF on each capacitor node at tt
       (2.5 % of C_B): the two TopMetal2 lines of a row couple the nodes of
       one phase by 48 fF, the verticals in the channel couple neighbours by
       22 fF, and the plates and lines see VSS and the substrate. The hand
       analysis had 20 fF of wiring for the whole node.
     - The hand analysis adds the array's wiring (107 fF, the mean of the
       four phases in the kit's Magic wiring rules) to the fixed capacitance of
       a node, so the drawn C_B falls from 4.52 to 4.41 pF and the unit from
       19.4 to 19.12 µm. The model's ff bandwidth of H_s falls by 1 MHz, the
       tones from 40 to 38, and the lowest f_lo of ``build()`` from 800 to
       760 MHz.
     - test_each_node_within_3_percent_of_the_hand_prediction, on
       doc/figures/arrays_bench.csv (within 0.3 % at every corner).
   * - R24
     - The kit's deck checks the recommended rule MIM.gR, at most
       174,800 µm² of MIM on a chip, on any layout it is given. An array of
       75 µm units holds 562,500 µm² and fails it, and a draw of several
       arrays placed together failed it even with small units.
     - The array draws units of 7.4 to 41.805 µm, so that its 100 units stay
       under the chip's MIM area, and ``build()`` takes C_B up to 21.6 pF.
       Random draws of the arrays are run a large one to a configuration.
       R51 later halved the array's MIM.
     - test_unit_range_and_phases_are_checked; the draws below.
   * - R25
     - signoff refuses a bench deck that never uses the corner's {vdd}, and a
       supply-less circuit may say so only in a specification row's reason.
       The arrays bench has no row, because its figures are the project's own.
     - The arrays bench is a command, the form that signoff documents for a
       bench that reads capacitors. It writes its deck on the header and the
       extracted cells that signoff hands it, runs ngspice with one thread,
       and fails when ngspice fails or a figure is missing.
     - tests/test_array_bench.py, on ideal stand-ins for both arrays.
   * - R26
     - The plan puts four R_B in each npath_path, and the issue for the arrays
       asks for all eight R_B in one matched array between the paths.
     - npath_path holds the switch bank and the two gm cells only, and
       npath_filter instantiates rb_array beside cb_array. The two R_B of a
       phase are mirror images on one row, which the floorplan's mirror
       symmetry needs, and they cannot share a centroid without splitting
       each into series parts, which LVS is known to merge wrongly
       (IHP-Open-PDK issues "Series rhigh extraction" and "question: why does
       LVS dont accept distributed rppd?").
     - test_r_b_follows_the_hand_analysis and
       test_filter_joins_the_arrays_to_both_paths.
   * - R27
     - With the top plate as large as the MIM, two units need the TopMetal1
       space of 1.64 µm between them, and the hand analysis's array was
       209 × 209 µm before any channel for the capacitor nodes.
     - The plate sits 0.52 µm inside its MIM and the units stand at the MIM
       space of 0.6 µm. With a channel of 16.2 µm on each side for the
       verticals the array is 229.0 × 200.7 µm (45,958 µm²). The floorplan
       estimate takes the path columns' channel from 12 to 6 µm, because the
       capacitor nodes run in the array's channel, and puts rb_array beside
       the bias. The block is estimated at 75,282 µm², 6 % under the area
       row.
     - test_array_outline_is_the_hand_estimate and
       test_resistor_outline_is_the_hand_estimate.
   * - R28
     - The plan's floorplan puts each path in a column beside the array, with
       its gm cells on end. Turned on end, a gm cell's inputs and outputs lie
       along the column's length, and every R_B sits in rb_array on the centre
       line, so each capacitor node would need a route of about 100 µm from
       its column to its R_B across the band under the array.
     - The gm cells lie flat in a band under the array, one above the other on
       each side of rb_array, with the bias above rb_array, all inside one
       n-well ring. Each node's bus runs over its path's gm cells straight to
       its R_B head on the same row. The switch banks stand on end beside the
       array, and the LO trunks run under the band. The block is
       256.3 × 274.0 µm (70,232 µm²) against the 75,282 µm² that the hand
       analysis estimated for the columns, and the estimate now follows the
       drawn arrangement (69,327 µm²).
     - ``signoff run`` (drc, lvs and pex of npath_filter) and
       test_hand_floorplan_is_near_the_drawn_block.
   * - R29
     - The fixed capacitance of a node on the extracted block is 417.5 to
       430.8 fF at tt, against 389 fF in the hand analysis, whose 20 fF for
       the routes outside the array was an allowance. With units drawn for
       389 fF the nodes held 4829 to 4843 fF, 0.6 to 0.9 % over the design
       C_B, and the
       half_cb_phase fault is caught only if every node holds C_B (R4).
     - The hand analysis takes the routes outside the array from the
       extracted block, 58 fF (55.7 to 61.0 fF over the four phases). The
       unit falls from 19.12 to 19.04 µm, and the nodes hold 4792.1 to
       4805.4 fF at tt on the extraction.
     - The response bench's c_node figures at tt (doc/npath_filter.rst,
       section "Response after extraction").

Repairs of the generators
-------------------------

Random option sets of each generator are drawn, and every cell is run through
the kit's DRC and LVS decks. The first such draw of the MOS generator (60 option
sets) found two cells that failed DRC, and reading the code found a third. Each
is now an example cell in signoff/npath_filter.toml. A draw of 100 rppd sizes
(width 0.5 to 10 µm, length 0.5 to 50 µm) passed DRC and LVS without a
change. A draw of 50 option sets of gm_cell and bias, with every device's
finger width, length and count and the resistor drawn at random, found R14.
A draw of twelve argument sets of ``build()`` (ten with f_lo and G_m at random
in their ranges, seed 20261219, and the two ends, 1.899 GHz with 3.944 mS and
1 GHz with 0.178 mS) passed DRC and LVS of switch_bank, gm_cell and bias
without a change, with switches of 2 × 2.2 to 2 × 4.4 µm and degeneration
rppds of 0.5 to 99.95 µm. A draw of eight cap_cmim sizes (seed 10, each side
1.14 to 75 µm at random, three of them under 3 µm wide, within 1.3 to
5625 µm²), cb_array with units of 7.4, 29.31, 37.24 and 41.805 µm, and four
rb_array sizes (0.92 × 0.905 to 9.035 × 31.78 µm, one 94.13 µm long) passed
DRC, LVS and extraction, the two largest arrays each in a configuration of
its own. The first draw, with arrays of 57.6 and 75 µm units among the rest,
failed only MIM.gR (R24).

A draw of seventeen argument sets of ``build()`` through DRC and LVS of the
whole npath_filter (twelve at random with seed 16, each value log-uniform in
its range and f_lo from 40 MHz up, 43 refused sets drawn again, all for
f_lo; the design point; and the nearest accepted points to the four corners
of G_m and C_B at 1 GHz and 710 Ω) failed one set, draw 7 (1.605 GHz,
1.518 mS, 4.754 pF, 147.7 Ω), in DRC and LVS (R30, R31). Sweeps of R_B and of
C_B about the failing values found R32 and R33, and the corners found R34.
The arrays of all seventeen draws together exceed MIM.gR, which the deck sums
over a run; the largest, 41.555 µm units, passed alone. After the repairs
the seventeen draws and nine more sets, R_B of 50 to 560 Ω among them, pass
LVS, and DRC finds nothing but the summed MIM.gR.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - Row
     - Failing case
     - Repair
     - Covered by
   * - R13
     - A dummy gate head, and the gate strap of a single finger, is centred
       on its finger. When the gate length is an odd number of 5 nm grid
       steps the centre lies half a step off the grid, and the two edges of
       each shape were snapped in opposite directions. The head contact came
       out 0.165 or 0.155 µm wide, which the deck reads as a ContBar
       (nmos 7.385 µm × 6 fingers at L = 0.165 µm, pmos 6.71 µm × 7 at
       L = 0.655 µm, both with dummies). The strap lost 5 nm of poly
       enclosure on one side (Cnt.d, nmos 1.0 µm × 1 at L = 0.135 µm, gate
       on both sides).
     - Such shapes are placed half a step low as a whole, so every edge is
       on the grid and every cut keeps its size. ``layout.rect`` now refuses
       an edge off the grid instead of snapping it.
     - The three cells in ``signoff run``, and a structural test over a
       fixed list of option sets (every shape on the grid, every Cont and
       Via1 of the exact cut size, off-grid edges refused).
   * - R14
     - The input pair of gm_cell had no well tie of its own and leaned on the
       tail's row below it. Where the input reached further along the column
       than the tail, or sat far above it, its P+ diffusion lay more than
       20 µm from any tie (LU.a, 5 of 12 gm cells of the first draw).
     - The input has a tie row of its own under its source bus, joined to
       the tail's row round the far end of the column. The gap between the
       two columns grows with the resistor.
     - A second draw of 30 option sets (19 gm cells and 30 bias cells built)
       passes DRC and LVS. The gm cell refuses, with a clear error, a
       resistor wider than the room between the tails' bus and the sinks'
       gate line, which took 19 of the 50 drawn gm cells.
   * - R30
     - The node buses of npath_filter ended on the R_B heads, and the
       baseband lines left the middle of rb_array at fixed offsets of 3.0 and
       4.5 µm on the same rows. An R_B shorter than 3.9 µm (below about
       270 Ω) brings its heads inside those offsets, so a bus met a baseband
       line (draw 7: BB_IP on P1_C1 and BB_QN on P2_C4, LVS and M3.b).
     - Every bus ends 5.14 µm from the centre line, outside the baseband
       lines, and a short R_B's head is reached on Metal1 from there.
     - test_short_r_b_keeps_buses_and_ties_clear, three sets.
   * - R31
     - The bias's VSS strap dropped onto rb_array's upper dummy bar at a
       fixed 2 µm left of the bias's VSS, where an R_B of 1.33 to 2.95 µm
       puts rb_array's own dummy strap (V1.b in draw 7, with M2.a).
     - The strap drops at the middle of the bias's VSS, clear of any R_B.
     - The draw of 26 sets after the repair.
   * - R32
     - The straps from rb_array's tie row to the substrate ring stood at a
       fixed ±10 µm, past the end of the tie row of an R_B shorter than
       8.3 µm (below about 550 Ω). The row, the dummies and the bias's VSS
       then reached the ring only through the substrate (LVS at 260 and
       400 Ω), and at 50 Ω the strap ran into the gm cells and shorted VDD
       to VSS.
     - Each strap stands at 10 µm or at the end of the tie row, whichever is
       nearer the centre line.
     - test_short_r_b_keeps_buses_and_ties_clear.
   * - R33
     - Where the array's channel falls within about 5 µm of the n-well ring's
       edge, some node lines kept their columns under the array's verticals
       and others moved out on transfer lines, and a riser could land
       between two columns (M4.b at 1.8 GHz, 2.5 mS, 3.34 pF, 260 Ω).
     - If any vertical needs a transfer, all four move out, with the columns
       a pitch clear of the first vertical.
     - test_narrow_array_moves_every_column_out and
       test_wide_array_keeps_columns_under_its_lines.
   * - R34
     - ``build()`` refused the lowest G_m of its own range, because the
       longest degeneration rppd turned into G_m and back came out a few ulp
       longer, and the top 1.1 % of its range of C_B, because the array that
       sets a node's wiring was sized without that wiring and needed a unit
       past the largest.
     - The length is taken at an end of the span when it lies within 1 ppb of
       it, and the array for the wiring is held to the units that the array
       draws. The design point's netlists and hand table do not change.
     - test_each_end_of_g_m_draws_a_cell and
       test_top_of_c_b_draws_the_largest_unit.

Findings of the asymmetry bench and the faults
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - Row
     - Failing case
     - Repair
     - Covered by
   * - R35
     - The plan's four tones about each path's peak do not reach past the
       path's own band, which the centre estimator needs before it fits. At
       tt path 1 spans +16 to +146 MHz, past the fourth tone at +140 MHz, and
       under the wide_gm_cell fault it spans +61 to +229 MHz, so the fault
       would have failed by a figure that could not be computed.
     - The hand analysis counts the tones on the 20 MHz grid that reach each
       path's band with 20 % of its width to spare at tt, clean and under
       the fault: 15 tones from −280 to +300 MHz. ``build()`` takes f_lo
       only above twice the highest tone of either bench.
     - test_plan_tones_reach_past_each_band,
       test_wide_gm_cell_centres_are_found and
       test_plans_hold_whole_bins_across_the_range.
   * - R36
     - The first wide_gm_cell patch widened every finger of the cell four
       times (tails and sinks 20 µm, inputs 16 µm). The kit's MOS model does
       not scale with finger width: at the cell's bias 40 PMOS fingers of
       20 µm carry 2.53 times the current of 40 fingers of 5 µm, and NMOS
       fingers 7.16 times (ngspice, mos_tt, VBP 0.706 V, VBN 0.319 V). The
       wide cell's sinks pulled nodes P1_C2 and P1_C4 to 35 mV, and the
       asymmetry read −62 % against the +26 % that four cells in parallel
       give.
     - The fault draws the cell four times wider by its finger count at
       gm_cell's finger width and length, and turns the four times wider
       degeneration rppd across the gap between the cell's columns. Every
       current ratio of the filter is already set by finger count at one
       finger width of 5 µm.
     - The wide_gm_cell fault in ``signoff run``: +25.5 % at tt without
       mismatch.
   * - R37
     - signoff's spec/values.csv holds only mean − 3σ and mean + 3σ of a row
       with samples, so the 40 values cannot be drawn from it.
     - ``birch_lattice.npath.spread`` reads each sample's post.log and stops
       unless their mean ± 3σ equal the two values of spec/values.csv.
     - test_bounds_in_either_order_and_off.
   * - R38
     - The kit draws the mismatch of an rppd's sheet resistance as
       gauss(1, 1) standard deviations, so its mean is one σ rather than 0.
       A hundred seeds of one rppd of each drawn size read 0.56 % (2 × 2.43 µm)
       and 0.21 % (4 × 10.7 µm) above the value without mismatch, for σ of
       0.74 % and 0.23 %.
     - None in the design. Every rppd moves alike, which lowers G_m by about
       0.25 % in every cell and leaves the asymmetry as it is.
     - ngspice runs of the kit's res_typ_mismatch library, recorded in
       "npath_filter", section "Asymmetry over mismatch".
   * - R39
     - signoff's analog kind ends the spec check of a configuration without a
       [[spec]] row in an error ("the configuration has no [[spec]] row"),
       and the specification gave the matched primitives no figure before
       the pair_offset bench, so ``signoff run signoff/primitives.toml``
       could not pass.
     - The row primitives:spec of signoff/pending, whose reason started with
       "tool:", held the run at SIGNOFF OPEN. That row was wrong, because a
       configuration without its rows is incomplete rather than a fault of
       the command, and R42 replaces it with the specification's two rows.
     - Superseded by R42 and R43.
   * - R40
     - ``layout.centred`` places a span of an odd number of grid steps half
       a step low. Drawn the same way on both halves of a row, the gate
       contacts, bars and dummy heads of the right half would shift the
       same way as those of the left, and a unit's centroid could move by
       2.5 nm, half the centroid limit, on lengths such as 0.135 µm.
     - The matched calls draw the right half of each row as the mirror
       image of the left, about a row centre that always falls on the grid.
     - tests/test_matched.py compares every layer with its mirror image; a
       half-step shift of one dummy head fails two of its cases.
   * - R41
     - LVS as signoff runs it drops shorted dummies before it matches. A
       cap_cmim dummy has both plates on VSS, so array_pair with one dummy
       unit left out of its layout passed ``signoff run --only lvs``
       (24 devices and 3 ports match) against its netlist of 16 dummies. The
       centroid check catches a lost dummy only where the loss moves the
       dummies' centroid.
     - ``birch_lattice.checks.dummies`` (``make dummies``) counts the dummy
       units of every capacitor array and of cb_array, with size and net, in
       the GDS and in the netlist. The row own:mim_dummies of
       signoff/pending, whose reason starts with "tool:", names the gap.
     - The fault array_missing_dummy_pair (two opposite corners left out)
       passes the centroid check and fails ``make dummies``;
       tests/test_dummies.py.

Repairs after trying the library
--------------------------------

The library was tried as a new user would try it, by random draws and by
reading the pending list. Each row below is one case that failed, with its
repair and the test or run that covers it. R42 and R43 answer S2 and S3 of the
later reviews of the plan ("Design review of the plan", section "Findings at
later reviews of the plan").

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - Row
     - Failing case
     - Repair
     - Covered by
   * - R42
     - S2. The primitives' configuration had no [[spec]] row and carried a
       'tool:' row (primitives:spec) that called this a fault of signoff
       (R39). The analog kind asks every configuration for the rows of its
       specification, and a configuration with none is incomplete, so the
       row was no fault of the command.
     - The locked limits of the primitives hold two rows, centroid (at most
       5 nm) and pair_offset, copied into signoff/primitives.limits.toml with
       their pending rows. primitives:spec is dropped, and
       primitives:spec:pair_offset stays open until its bench exists.
     - ``signoff lock`` passes, and ``signoff run signoff/primitives.toml``
       ends with only primitives:spec:pair_offset open (``.ci/run`` on a clean
       clone of commit 39f40a7).
   * - R43
     - S3. A centroid bench without ``cell`` is refused, and one that never
       reads $SIGNOFF_NETLIST is voided, so the four centroid faults moved
       onto the row would have ended in an error rather than a catch.
     - The bench is a command with ``cell`` set to the eight examples and
       ``no_corners``. It reads the cell names from the ``.subckt`` lines of
       $SIGNOFF_NETLIST, prints ``distance_nm`` for each, and exits non-zero
       on an undecided cell, a missing GDS or a netlist without a cell. The
       four faults name ``fails = "spec:centroid"``.
     - The centroid row is met at 0 nm on every example, and each fault is
       caught by its figure, 1530 to 7480 nm (the same run); test_bench_* of
       tests/test_centroid.py.
   * - R44
     - Cell names collided and wrote a broken GDS with no error.
       capacitor_array("cap", 10.0, [("A", "B")], 4) made a subcell cap_unit,
       so an array named cap_unit placed beside it took that name and cap
       then held the whole second array. Two arrays both named cap with
       different sizes wrote one cap. gdstk's own list of a cell's
       dependencies keeps one cell of each name, so the clash never showed.
     - Every subcell is named after its cell with ``$`` and its part
       (``cap$unit``, ``npath_filter$cb_array``), a character that no SPICE
       name holds, and the generators' own name checks still refuse it from
       a caller. ``write_gds`` walks the hierarchy by object and refuses two
       cells of one name that draw differently, naming the cell. Netlists
       are unchanged, and every GDS differs only in its subcells' names.
     - tests/test_layout.py, both cases above and a clash one level down.
   * - R45
     - Sizes had no upper bound. common_centroid_pair("p", "nmos", 1.0, 1e6,
       8) did not return in 10 minutes, a length of 1e4 drew 765,000 shapes
       (215 MB), fingers = 8000 drew a 4 mm row, and a length of 500, meant
       in nm, drew a clean 500 µm gate.
     - The MOS generator and the matched MOS calls refuse a finger width or
       gate length over the kit's 10 µm (technology parameters of the
       SG13_dev PCell library) and a row of more than 256 real fingers (the
       generators' own bound), before drawing. capacitor_array refuses a
       count whose grid with the ring passes the chip's MIM at the smallest
       unit, naming the most that fit. The guard ring refuses a box over
       2000 µm a side and a band over 10 µm, its own bounds. The rppd and
       cap_cmim generators already held the kit's ranges.
     - test_largest_sizes_are_drawn, test_most_pair_fingers,
       test_mirror_row_bound, test_refusals_come_before_drawing,
       test_most_fingers (tests/test_mos.py), test_most_units_of_one_pair,
       test_most_pairs and the two bound tests of tests/test_guard_ring.py;
       each bound is drawn and one step past it refused.
       Eight cells at the bounds pass DRC and LVS.
   * - R46
     - A designer asked for a PMOS pair of W = 10 µm in 4 fingers and was
       told "fingers = 4 is not a multiple of 8", with no hint that the width
       is per finger or which count would draw. Two capacitors of 8 units came
       out as an 8 × 2 core, and a 4:1 mirror needed A and B swapped.
     - The pair draws every multiple of 4, AB over BA where fingers is 4 more
       than a multiple of 8, and refuses other counts with the nearest that
       draw. The width argument is named ``finger_width``, and every refusal
       gives the unit. capacitor_array gives each pair the couples of rows
       that make the squarest core. The mirror takes ratios below 1
       (``Fraction(1, 4)``, 0.25). The three requests are shown in
       "Matched primitives", section "Sizes that a designer asks for".
     - test_fingers_four_past_eights, test_fingers_that_no_arrangement_holds,
       test_ratio_either_way_round, test_one_pair_of_eight_is_a_square_core;
       random draws through DRC, LVS and the centroid check (seeds 27 and
       2027) with 4 mod 8 counts, ratios of 1/4 to 4 and squarer cores.
   * - R47
     - Neither the README nor "Matched primitives" said how to write a
       primitive out. ``print(pair.netlist)`` printed an object address, and a
       plain gdstk write of an array missed its unit subcell.
     - The returned cell has ``write(gds, spice)``, which writes the GDS with
       every subcell and the netlist under a title line, and a netlist prints
       as SPICE. The README shows both.
     - test_a_primitive_writes_both_views and test_one_view_alone.
   * - R48
     - The centroid check pooled every group of the top cell, so three
       primitives that pass alone failed together in one top cell ("largest
       distance 107742.8 nm"). NMOS and PMOS fingers on the same nets shared a
       group.
     - ``--cell NAME`` checks a named cell with its own hierarchy and
       labels, and ``--each`` every placed cell alone. A finger wholly inside
       NWell is PMOS and one outside it NMOS, and a group holds one kind.
     - test_primitives_pass_alone_and_fail_pooled,
       test_moved_unit_fails_its_own_cell (a unit moved 0.05 µm fails its own
       cell only), test_nmos_and_pmos_on_the_same_nets_are_two_groups.
   * - R49
     - fingers = np.int64(8) printed "got np.int64(2)", a value never passed,
       and a width of np.int64(1) or np.float32(1.0) was refused as "not a
       number", though capacitor_array and ``build()`` took numpy numbers.
     - Every size and count is turned into a Python number before any check,
       and each message shows the value as passed. A float32 size is read as
       the decimal that it prints, since 7.4 in float32 lies off the grid.
     - test_numpy_sizes, test_numpy_fingers, test_numpy_units_and_ratio,
       test_numpy_numbers (tests/test_mos.py) and
       test_numpy_scalars_draw_as_python_numbers.
   * - R50
     - ``build()`` printed a value and its limit alike: f_lo = 1.9e9 gave
       "f_lo = 1.9 GHz is above 1.9 GHz" and gm = 3.95e-3 "3.95 mS is outside
       178 µS to 3.95 mS", and the same held at 178 µS, 1.03 pF, 21.6 pF,
       6.51 kΩ and 760 MHz. The README gave ranges "at the design point"
       that were each generator's span, while r_b = 50 Ω was refused through
       f_lo ("f_lo = 1 GHz is below 4.33 GHz") and 400 Ω was the least
       taken; c_b = 2 pF and gm = 3.9 mS were refused the same way.
     - A refusal prints the value and the limit with as many digits as it
       takes for them to differ. ``block.accepted_ranges()`` finds each
       argument's range with the other three at the design point, and the
       README prints its ends rounded inward. A limit that several arguments
       move names them and the way in which each moves it.
     - test_reported_ends_print_the_value_apart_from_the_end,
       test_readme_ranges_are_taken_at_their_printed_ends,
       test_readme_ranges_are_the_computed_ranges and
       test_joint_limit_names_the_argument_that_moves_it
       (tests/test_build.py).
   * - R51
     - signoff/npath_filter.toml checks npath_filter and cb_array in one DRC
       run, and the kit deck's MIM.gR sums the MIM of every cell of a run. A
       filter built at c_b = 12 pF failed MIM.gR at 191,024 µm²
       (2 × 95,512 µm²), and at 21.5 pF at 347,861 µm², though each cell
       passes alone.
     - The filter's array takes units only up to 29.56 µm, where its 100
       units hold half of a chip's MIM, and ``build()`` takes C_B up to
       11.0 pF. The generators' example cells (mos_*, rppd_*, cmim_*) moved
       to signoff/primitives.toml, so that the filter's run holds no other
       MIM.
     - test_largest_c_b_draws_half_a_chip_of_mim; a scratch clone of commit 39f40a7 built at the largest
       C_B taken at the design point (11.011 pF, units of 29.56 µm) passes
       ``signoff run signoff/npath_filter.toml --only drc,lvs`` (6 of 6
       each), with 87,379.36 µm² of MIM in npath_filter and in cb_array,
       174,758.72 µm² in the run.
   * - R52
     - With OPENBLAS_NUM_THREADS unset on a loaded machine, the argument
       check of ``build()`` at the design point did not return in 120 s
       (1.2 s with the variable at 1), and ``pytest -q tests -k "lptv or hand
       or figure"`` did not finish in 900 s. The Makefile set the variable,
       but neither the README's Python and shell routes nor a plain pytest
       did.
     - The LPTV model holds BLAS to one thread itself, with threadpoolctl,
       once for each call of its response. The package sets no environment
       variable.
     - test_model_holds_blas_to_one_thread, which saw 4 threads before the
       repair. Beside eight busy processes on this machine's eight cores,
       ``build()`` at the design point took 2.9 s with the variable at 1 and
       2.7 s without it at commit 1f61d60, and the pytest selection 34.9 s
       and 36.8 s. At commit ff99b76, before the repair, both stopped
       unfinished at a 150 s bound without the variable (2.7 s and 37.0 s
       with it).
   * - R53
     - After ``make filter``, ``signoff run signoff/npath_filter.toml --only
       drc,lvs,pex`` reported an error in pex for npath_filter, because
       build/merged/npath_filter.spice was written only by ``make merged``.
     - ``make filter`` runs ``make merged`` too, and the README's table of
       commands gives ``make setup``, ``make filter`` and ``make layout``
       apart.
     - In a clean clone of commit 39f40a7, ``make filter`` and
       then ``signoff run signoff/npath_filter.toml --only drc,lvs,pex``
       (drc, lvs and pex pass on 6 cells) and ``signoff run
       signoff/primitives.toml`` (SIGNOFF OPEN, with only pair_offset open)
       run without an error.

Findings of the pair offset bench
---------------------------------

Writing the pair_offset bench and running it on the three pair examples
turned up the rows below. R54 to R56 answer R6 of the first review and S4 and
S5 of the later reviews of the plan ("Design review of the plan", section
"Findings at later reviews of the plan"). The bench and its figures are
described in "Matched primitives", section "Offset after extraction".

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - Row
     - Failing case
     - Repair
     - Covered by
   * - R54
     - R6 and S5. The first paired schematic (one instance a finger in the
       extraction's order) still disagreed with the extraction by up to
       15.7 mV on pair_small with every wire resistor at 1 mΩ. The kit's
       model draws its mismatch inside ``.if`` branches, and an instance
       with ``as`` given takes a later part of the seed's stream than one
       without. The extraction gives ``as`` on most devices and 0 on some
       dummies. The kit also draws W and L with absolute sigmas for each
       instance, so the committed instances of several fingers draw another
       spread than the extraction's fingers.
     - Each paired finger gives ``as``, ``ad``, ``ps`` and ``pd`` where its
       extracted device gives ``as``, at the values that the kit computes
       for one finger. The sizes come from the committed netlist alone, and
       the committed multi-finger instances are never run. Before it prints
       a figure, the bench runs every seed on the extraction with its wire
       resistors at 1 mΩ and refuses the cell unless all 40 offsets agree
       with the schematic's within 1 µV.
     - The bench in ``signoff run signoff/primitives.toml`` (largest
       difference 0.0061 µV, clean clone of commit 5bc7c7d).
       ``test_pairing_shown_on_short_wires_and_missed_without_it`` on a
       made-up shuffled "rc" netlist, where the committed order and the
       pairing without the ``as`` branches both miss by 4.2 to 9.6 mV, and
       ``test_report_refuses_unpaired_seeds_and_low_headroom`` with a seed
       1.1 µV off.
   * - R55
     - S4. A figure taken as the growth of |mean| + 3σ passes an added
       offset opposite to the seeds' mean.
     - The figure is |mean| + 3σ of the paired differences, in percent of
       the schematic's |mean| + 3σ, with σ the sample deviation over exactly
       seeds 1 to 40.
     - ``test_either_sign_of_added_offset_gives_one_figure`` (an offset of
       0.6 times the mean each way gives one figure, while the growth of
       |mean| + 3σ falls for the opposite one),
       ``test_added_offset_just_past_one_percent_and_just_under`` (1.01 and
       0.99 %), ``test_bad_samples_fail`` and
       ``test_sample_count_other_than_forty_fails``.
   * - R56
     - The offset must not be read as ΔI/g_m, which misses g_m times the
       source wiring.
     - A secant search in the ngspice control loop for equal drain currents,
       stopping on a step under 10 nV, or on identical currents at two
       points under 100 nV apart.
     - ``test_search_finds_a_known_offset`` (a 2 mV source in A's gate is
       found within 0.1 µV) and
       ``test_search_against_source_resistance_by_hand`` (10 Ω in A's source
       at 50 µA reads 590.8 µV against I_D·R = 500 µV and 1 + η of 1.1 to
       1.3).
   * - R57
     - ngspice goes on after an error in a control script, prints what it
       can and exits 0, and ``process.run_ngspice`` read the printed values
       without looking. In the first search loop a vector filled in another
       plot did not exist, and ngspice printed ``Error: RHS ... invalid``
       three times and still exited 0.
     - ``process.run_ngspice_output`` fails a run on a non-zero exit or any
       line that starts with "Error", and ``run_ngspice`` and both benches
       of the primitives use it. The full pytest run passed unchanged with
       it.
     - ``test_an_error_line_fails_the_run`` (a deck that prints ``x = 2``
       after an error line).
   * - R58
     - A planted fault must make the extraction worse than the schematic
       without breaking DRC, LVS or the centroid.
     - The pair_source_strap fault joins the source strips of one A unit to
       the bus through single Via2 cuts and a Metal3 strap, about 0.3 Ω more
       for A. By hand I_D·ΔR·(1 + η) gives 121.4 µV for pair_input and
       15.9 µV for pair_small, against 126.9 and 16.8 µV measured.
     - The fault in ``signoff run signoff/primitives.toml``, caught at
       4.49886 % (clean clone of commit 5bc7c7d). The hand and measured
       figures are in "Matched primitives", section "Offset after
       extraction".
   * - R59
     - ``make characterise`` found the extracted capacitor arrays
       unbalanced. Without mismatch array_pair reads C_B/C_A 0.861 % above
       its schematic, array_tall C_B3/C_A3 0.635 % and array_quad C_B2/C_A2
       0.360 %, four to nine times the ratios' mismatch σ, because one
       group's wiring to VSS and the substrate is larger (9.0 and 3.6 fF on
       B against 7.5 and 2.0 fF on A in array_pair).
     - Not repaired. The right net's TopMetal2 lines run along both edges of
       the pair's rows. Lines that span the whole core with the left net on
       top in every row bring every shift to 0.000 % in a scratch copy, but
       they change the hand analysis of the array wiring and the filter's C_B
       unit, so the case is listed as miss:array_wiring in signoff/pending.
     - ``make characterise`` on a clean clone of commit 5bc7c7d, and
       ``test_both_nets_of_a_pair_lie_alike_in_the_wiring``, an expected
       failure on the three array examples that passes with the lines above.

Findings of the rings and LO routes
-----------------------------------

Building the guard ring, the taps and route_equal as calls of their own, and
the ring and LO length checks that read them from the GDS, turned up the rows
below. R60 and R61 answer R11 above and S6 of the later reviews of the plan
("Design review of the plan", section "Findings at later reviews of the
plan"). The calls and checks are described in "Matched primitives".

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - Row
     - Failing case
     - Repair
     - Covered by
   * - R60
     - R11. A sum of centre-line length over each LO net passes unequal
       routes and fails equal ones, since each net splits to two switches.
     - ``checks.lo_lengths`` measures the shortest centre-line path from the
       pin to each gate on its own, and holds every route of a cell within
       1 % of their mean.
     - ``test_two_routes_with_the_sum_of_two_equal_ones_still_fail`` (95 and
       105 µm fail, 100 and 100 pass), the cases a grid step either side of
       1 %, and ``make lo_lengths`` (eight routes of 169.010 µm, clean clone
       of commit 2ec14c9).
   * - R61
     - S6. Judged by its merged Metal1, pair_input_ringed has two holes when
       clean and one with a 10 nm gap beside a bridge, so an open ring
       passes.
     - ``checks.rings`` judges the tap band and the Metal1 clipped to that
       band, each needing a hole that holds the guarded cells; further holes
       are allowed.
     - ``test_metal1_is_judged_within_the_band_so_a_gap_beside_a_bridge_fails``
       (drawn rings) and
       ``test_a_metal1_gap_beside_the_ringed_pair_bridge_fails`` (the real
       pair_input_ringed, ``Metal1 open``).
   * - R62
     - With each guarded cell placed by its whole bounding box, the clean
       filter failed (``npath_filter VSS substrate ring FAIL: diffusion
       closed, Metal1 closed, 4 of 6 guarded cells inside``): each path ties
       its VSS rails to the substrate ring with vias on the band, so its box
       reaches the ring's outer edge.
     - A guarded cell is placed by the box of its device layers (Activ,
       GatPoly, Cont, pSD, NWell, SalBlock, PolyRes, EXTBlock, MIM). A cell
       without any is undecided.
     - ``test_wiring_of_a_guarded_cell_may_cross_the_ring``,
       ``test_a_cell_one_grid_step_past_the_hole_fails`` and
       ``test_guard_patterns_that_judge_nothing_fail``.
   * - R63
     - A ring drawn about a cell with its hole at the cell's bounding box
       would break DRC where the cell holds Activ, pSD or NWell at its edge.
       By the rules' arithmetic a substrate ring would put its Activ 0.06 µm
       from an NMOS body tie, under Act.b (0.21 µm).
     - About a cell the ring keeps at least its own pSD space (0.31 µm) or
       NWell space (0.62 µm), which clears every layer that the cell can
       hold at its edge, and a smaller clearance is refused. About a box
       the contents stay the caller's, as pair_input_ringed merges its
       wells that way.
     - ``test_ring_about_a_cell_keeps_the_least_clearance`` (one grid step
       under refused) and the random draws of ringed devices at the least
       clearance in "Matched primitives", section "Random argument draws".
   * - R64
     - Equal lengths alone do not make equal routes: two columns or lines of
       one net that touch give the check a shorter path, and two nets that
       touch are shorted. A sink level with its pin would run its route
       back along itself.
     - route_equal measures every pair of routes on each metal, pads
       included, and refuses sinks closer than the wide-line space, naming
       both. Two routes of one net may share only their line from the pin.
     - ``test_crossing_columns_are_refused_with_both_sinks_named``,
       ``test_nets_one_space_apart_pass_and_one_step_nearer_fail`` and
       ``test_sink_level_with_its_pin_is_refused``.
   * - R65
     - A route whose two halves of detour cannot split on the 5 nm grid
       cannot be as long as the others.
     - It is drawn one grid step short, and its length is reported as drawn.
     - ``test_odd_spare_is_one_step_short`` and
       ``test_reported_lengths_are_the_checks``, which holds route_equal's
       lengths to the check's within a grid step on three sets of switches.
   * - R66
     - The rppd body check read netlists of one subcircuit with labelled
       heads, so it left the assembled filter out; its gm-cell rppd sit on
       unlabelled nets inside the hierarchy.
     - The check flattens a netlist of several subcircuits to the top's nets.
       An rppd whose heads are both top nets is paired by them, any other by
       its place in the hierarchy (cell names ``parent$subckt``) and its w
       and l. A group pairs only when each side's bodies share one net. It
       cannot tell XGI from XGQ within one path, whose rppd are alike.
     - ``test_filter_passes`` (16 rppd of the filter ok in ``make body``),
       ``test_filter_gm_body_on_vdd_is_wrong``,
       ``test_filter_rppd_in_vdd_well_is_wrong`` and
       ``test_filter_netlist_undecided``.
   * - R67
     - Random draws (seed 29, a scratch copy of commit 2ec14c9) found tap
       rows at their least length failing the area rules: a ptap of 0.3 µm
       under pSD.k (0.25 µm²) and Act.d (0.122 µm²), an ntap under Act.d.
       DRC passed a ptap from 0.635 µm and an ntap from 0.41 µm.
     - ``least_length(kind)`` takes both area rules, 0.635 µm for a ptap and
       0.41 µm for an ntap.
     - ``test_least_length_by_hand`` and ``test_refusals`` (one grid step
       under refused for each kind).
   * - R68
     - The same draws found a substrate ring about its least hole,
       0.31 × 0.31 µm, failing pSD.l and Act.e, the least enclosed areas of
       pSD (0.25 µm²) and Activ (0.15 µm²). 0.31 × 0.81 µm passed and
       0.31 × 0.805 µm failed.
     - A substrate ring's hole must hold 0.25 µm², which also gives its
       Activ hole more than 0.15 µm².
     - ``test_substrate_hole_holds_the_least_area_of_pSD``.
   * - R69
     - route_equal drew its pin as a 0.4 µm square, which overhangs a
       narrower line (Pin.f on Metal3 to Metal5), and drew lines of an odd
       number of grid steps half a step off their points, so the LO length
       check read such routes 10 to 15 nm longer than reported.
     - The pin is a square of the line width where that is under 0.4 µm, and
       an odd number of grid steps is refused.
     - ``test_narrow_lines_keep_their_pin_on_the_line`` and
       ``test_bad_options`` (0.205 and 0.405 µm refused).
   * - R70
     - With the upper metal along x, the via stack down to a sink passes the
       columns' metal, and a column less than 0.61 µm beyond its sink broke
       V3.a, V3.b or M3.b against the stack. A nearer sink could fall there
       whatever the clearance, since its column is set by the length.
     - Such a sink keeps its column at least a pad and a wide-line space
       (0.64 µm) away, and the call also spaces each route's own stack from
       its column.
     - ``test_a_stack_through_the_columns_metal_keeps_a_pad_and_a_space_away``
       and ``test_a_nearer_stacked_sink_is_kept_clear_too``.
   * - R71
     - The route example's switches led their gate out from the end of the
       Metal1 gate bar, which grows past a single short finger's strap to
       meet M1.d, so the head stood apart from the gate (Gat.b, and LVS
       lost the gate). Switch places were not checked, and a body strap could
       run across another switch (LVS shorted D1, S1 and VSS).
     - The head is drawn from the GatPoly strap itself, and places where a
       switch, its head or its body strap come within a space of another
       switch are refused.
     - ``test_a_single_short_finger_keeps_its_head_on_the_strap`` and
       ``test_switches_over_another_switch_or_its_strap_are_refused``.
   * - R72
     - signoff's LVS refuses a schematic that holds no device, so a tap row
       or a guard ring alone cannot be signed off, whatever its layout.
     - Tap rows and rings are signed off inside cells with a device: the MOS
       and rppd examples hold tap rows, and the four ring examples hold a MOS
       device tied to the ring. Drawn alone they were checked by DRC in the
       random draws.
     - The ring examples in ``signoff run signoff/primitives.toml``.
   * - R73
     - A second round of draws (seeds 29 and 30, a scratch copy of commit
       318b277) found the R70 repair incomplete. On a line narrower than the
       0.4 µm pad, a stacked sink's pad and the column's pad stood 0 to
       0.21 µm apart on one line and left a notch (M3.b, or M4.b on
       Metal4/Metal5), from ``route_equal(... [(10.0, 5.0, "Metal1")],
       width=0.2, clearance=0.5)``. The R70 reach also left out the line
       width, so lines over 0.4 µm with the upper metal along x were refused
       although they draw clean.
     - A stacked sink keeps its column (max(width, 0.4) + 0.4)/2 + 0.24 µm
       away where its stack passes the columns' metal or the line is under
       the pad width.
     - ``test_a_stacked_sink_keeps_its_pad_clear_of_the_columns`` (widths
       0.2, 0.39, 0.4, 0.41 and 1.0 µm).
