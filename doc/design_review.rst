Design review
=============

The plan was reviewed before any layout was drawn, and it was reviewed again
later from the plan and the specification alone. Each finding below came
with a failing case. Where the part it concerns is built, the fix is in the
project and the last column names the test or run that covers it. Where the
part is not built yet, the rule is recorded here and in ``signoff/pending``,
and the step of the order of work that will cover it is named.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - A 0.10 um met1 strip in min3_1 passes ``kilmaj::build``, because in
       batch ``drc check`` only queues the area and ``drc count total``
       returns an empty string.
     - high
     - ``drc catchup`` after ``drc check``, and the build fails unless
       ``drc listall count total`` is the integer 0.
     - ``build-planted-spacing`` in tests/build.test applies
       tests/faults/min3_1_met1_spacing.patch to a copy, and the build must
       fail with met1.2.
   * - 2
     - Magic's full rules report nwell.4, LU.2 and LU.3 on any tapless cell,
       so a build that checks the cell alone can never pass.
     - high
     - The DRC runs on the cell between two tap_1, in an N row and an FS row
       of a scratch wrapper (``kilmaj::cell_drc``).
     - ``build-alone-latchup`` (the cell alone shows LU.2, LU.3 and nwell.4,
       the wrapper shows none) and ``build-clean``.
   * - 3
     - CI rebuilt the LEF and Liberty in place, so ``[[rebuilt]]`` compared
       each view with itself and a stale view would ship.
     - high
     - ``kilmaj::build`` takes an output root. CI writes ``build/lef``, and
       ``[[rebuilt]]`` compares ``lef/*.lef`` with it.
     - The ``[[fault]]`` min3_1_lef_pin stretches pin B in the committed LEF
       and must fail rebuilt (signoff faults check). ``make test`` also
       characterises min3_1 into ``build/lib`` and ``build/verilog``, and
       ``[[rebuilt]]`` compares the committed Liberty and Verilog with them.
   * - 4
     - With parasitic capacitors in the netlist netgen counts extra devices,
       and it prints "match uniquely" before a pin failure.
     - medium
     - A separate LVS netlist (``ext2spice lvs``, build/lvs), and only the
       ``Final result`` line counts. A cell with no devices, which netgen
       declines, is matched on its port list.
     - tests/lvs.test: min3_1 matches, a schematic with Y renamed to Z fails,
       a log whose last line is a mismatch fails, tap ports are compared.
   * - 5
     - ``tapcell -distance`` is a checkerboard distance, so 26.4 um leaves
       interior cells 26 um from a tap and LU.2 and LU.3 fail in the block.
     - high
     - Pass 13.2 um with tap_1 as end cap, and run the latch-up rules on the
       placed block before routing.
     - Not built yet. The routed block and its placed-block latch-up run
       (step 8).
   * - 6
     - The kit's shifter is characterised with VPWRIN at the main supply and
       is not specified at 0.9 V.
     - medium
     - kitref biases VPWRIN to vdd. lsup_1 is compared at VDDL equal to VPWR,
       and the table says that the kit has no figure at 0.9 V.
     - ``make compare``: doc/compare.rst sets lsup_1 beside the kit's
       lpflow_lsbuf_lh_hl_isowell_tap_1 with both input supplies at VPWR,
       says that the kit has no figure at 0.9 V, and puts our stated
       minimum (0.603 V at tt) beside the kit's rated 1.2 V.
       signoff/kitref.toml biases VPWRIN to vdd; its run passed with the
       kit shifter in it.
   * - 7
     - Voters wired maj(c_b, c_b, c_a) keep chain b's own carry, and the
       voted sums are still right with A = 0xF, B = 0, CI = 1.
     - high
     - The bench samples every chain's voted carry-in at bits 1 to 3 with
       vectors whose carries are 0, and a planted voter bypass must fail
       adder4_voted_carries.
     - Not built yet. Spec rows adder4_voted_sum and adder4_voted_carries
       and the voter-bypass fault (step 8).
   * - 8
     - A shifter with a stated minimum of 0.915 V passes both lsup rows yet
       takes 61 ns to rise at VDDL = 0.9 V.
     - high
     - lsup_1 is characterised and biased at VDDL = 0.9 V, the stated
       minimum must be at most 0.8 V (tightened to 0.71 V by finding 21),
       and the block bench toggles every output.
     - lsup_1's Liberty and its logic and arcs items run with VDDL at the
       corner's vddl (``[[cell]]`` lsup_1 in signoff/kilmaj.toml). The row
       lsup_stated_min_margin passes at every corner: 0.603 V, 0.582 V and
       0.686 V (doc/cells/lsup_1.rst). The block bench is not built yet
       (step 8).
   * - 9
     - With A and SLEEP_B swapped in both views of isolo_1, the fall delay
       moves 9 ps to 40 ps, and whether the arcs check sees it depends on
       the grid point it samples.
     - medium
     - The fault names arcs. A miss is listed, and an own test of the two
       fall delays at the lightest load stands beside it. The design is not
       changed.
     - The ``[[fault]]`` isolo_1_swap_both_views is caught by arcs: A to X
       fall at 282.3 ps and 0.5 fF, 187.9 ps in the committed table against
       206 ps from ngspice on the swapped cell (-8.8%). No miss, so no own
       test was needed. isolo_1_swap_layout is caught by lvs.
   * - 10
     - Before inv_1 exists, a min3_1 sum voter leaves S inverted, and leaving
       min3_1 out breaks the rule that the block uses every row cell.
     - medium
     - A min3_1 with its inputs tied stands in as the inverter until inv_1
       is drawn.
     - block/adder4_tmr.v: S[0]'s voter is vs_0_minority followed by
       vs_0_inverter, a min3_1 with its inputs tied, and ``make prove``
       proves S[0] right with every other sum (doc/block.rst). The routed
       check and the block bench come with steps 8 and 9.
   * - 11
     - 7 x 7 tables over every side state and edge give 5880 runs, and the
       CI budget added up to 64.7 minutes.
     - high
     - Both edges in one transient, the slowest side state swept alone, a
       bounded time step, kit characterisation out of CI, and ``make bench``
       before the budget is trusted.
     - ``make bench`` times every drawn logic cell at every corner and
       projects the first release's characterisation on 2 cores
       (doc/budget.rst). With fa_1 measured (393 s to 494 s a corner at the
       50 ps step, commit da5f34e) the projection is 18.9 minutes, over the
       8-minute line; unbuilt:budget:char_time lists it.
   * - 12
     - ``initialize_floorplan`` deletes every row within a domain's gap, so
       the two domains cannot share a VGND edge.
     - medium
     - A 6.66 um gap with two empty rows, or rows and region made in the
       database, chosen and recorded with the block.
     - block/flow.tcl makes the rows and domains in the database (its
       comments and doc/block.rst say why): the two domains share a VGND
       rail, their nwells 3.14 um apart. ``make block`` routes with no
       violation, Magic's flat DRC count is 0, and ``routed`` passes in
       both configurations (``signoff run --only routed`` on commit
       c34f977).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The datapath cells run from VDDL = 0.9 V, but their only tables are
       at 1.8 V (tt) and 1.6 V (ss). The case holds. In
       tests/cases/min3_1_low_supply.sp on the extracted min3_1 with 5 fF,
       the A to Y delay at 0.9 V is 8 to 10 times the 1.8 V figure at tt
       and 5 to 13 times the 1.6 V figure at ss. At 0.9 V the ss cell is
       slower at 25 C (2057 ps rise) than at 100 C (745 ps).
     - high
     - Every low-domain cell is also characterised and released at
       VPWR = 0.9 V for tt, ss at 100 C and ss at 25 C, and these tables
       are re-simulated and used for low-domain timing.
     - Not built yet. Listed as ``unbuilt:char:low_domain`` (step 7).
   * - 2
     - With only a chain's carry-in forced, the chains disagree at bit 0
       alone, so a voter above bit 0 wired maj(s_b, s_b, s_a) passes both
       adder rows. Shown by reasoning on the plan's bench; the bench is not
       built.
     - high
     - The bench forces each chain's COUT and SUM at every bit, to 0 and to
       1, with vectors whose true value is the opposite, and a voter fault
       is planted above bit 0.
     - ``make prove`` and the ``[[fault]]`` adder4_upper_voter (row 15);
       the adder4_fault bench forces each chain's COUT and SUM at every bit
       in three rotating windows (doc/block.rst), and passes at tt, ss and
       ss_n40C_1v60.
   * - 3
     - The four listed vectors give S = 0000 or 1111, so swapping S[1] and
       S[2] in the netlist passes both rows, and LVS too, because the block
       schematic comes from the same Verilog. Shown by reasoning; the bench
       is not built.
     - high
     - Vectors that give each input, sum and carry bit its own pattern,
       including A = B = 1 at single bits, and all 512 sums of the netlist
       checked against arithmetic in logic simulation.
     - ``make prove`` and the ``[[fault]]`` adder4_swapped_sums (row 16);
       the bench's 18 windows give A, B, the three carry-ins, S, CO and
       the carries into bits 1 to 3 their own patterns
       (adder4-windows-patterns in tests/adder4.test).

Later findings
--------------

These came from measurement on the landed min3_1, a placement probe of 60
min3_1 in OpenROAD, and a review of the changed plan. The first two
review cases above are findings 13 and 15 here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 13
     - The low-domain cells had Liberty only at 1.8 V and 1.6 V, while
       min3_1 is 8 to 13 times slower at 0.9 V.
     - high
     - A second configuration, ``signoff/kilmaj_vddl.toml``, on the locked
       corners tt_025C_0v90 and ss_n40C_0v81.
     - ``signoff run signoff/kilmaj_vddl.toml`` on commit c1df76c: every
       check passes at both low corners (liberty, logic, arcs 168 of 168,
       rebuilt 9 of 9), and only routed is open until the block exists.
       ``make test`` runs both configurations.
   * - 14
     - min3_1's worst arc, a rise through the pfet stack, is slowest cold:
       243 ps at ss, 1.6 V, -40 C against 186 ps at 100 C.
     - high
     - The locked corner ss_n40C_1v60 for every cell and row, and a cold
       slow corner in the low-domain configuration.
     - ss_n40C_1v60 is in ``tech/corners.tcl`` and ``signoff/kilmaj.toml``,
       and min3_1 is characterised and signed off there (liberty and arcs
       items of ``signoff run``). ss_n40C_0v81 is the low-domain
       configuration's slow corner, where min3_1's B to Y rise takes 95.7 ns
       at 21.5 ns and 3.39 fF (doc/cells/min3_1.rst). lsup_1's input stage
       was sized against ss_n40C_1v60, whose stated minimum (0.686 V) is
       the highest of the three.
   * - 15
     - With only a chain's carry-in forced, a voter above bit 0 wired
       maj(s_b, s_b, s_a) passes every window.
     - high
     - Each chain's COUT and SUM forced at every bit, and ``make prove``.
     - ``make prove`` proves all 512 sums and the ten voted carries under
       each of the 48 single stuck chain outputs; the ``[[fault]]``
       adder4_upper_voter (S[2]'s voter wired maj(s_b, s_b, s_a)) is caught,
       with s_b_2 stuck at 0 and at 1 failing. The adder4_fault bench's
       three forcing windows hold every chain's COUT and SUM at every bit
       opposite to the truth once (adder4-forcing-rotation), and
       spec:adder4_voted_sum and spec:adder4_voted_carries pass at every
       corner on the extracted block (doc/block.rst).
   * - 16
     - The listed vectors give S = 0000 or 1111, so S[1] and S[2] swapped
       passes the bench and LVS.
     - high
     - Vectors that give every bit its own pattern, and ``make prove``.
     - The ``[[fault]]`` adder4_swapped_sums (S[1] and S[2] exchanged at
       their clamps) is caught by ``make prove``, 49 of 49 proofs failing.
       The bench's windows give every input, sum and carry bit its own
       pattern (adder4-windows-patterns), so a swapped pair changes a
       sample.
   * - 17
     - 60 min3_1 without fill route cleanly, and Magic then finds 173
       errors in the gaps.
     - medium
     - fill_1 and fill_2 carry nwell across their width, and the block
       fills every empty site.
     - fill_1 and fill_2 are drawn (doc/cells/fill.rst) and pass drc, lvs,
       lef and abutment in both configurations. build-row-fill in
       tests/build.test: a row of every logic cell with fills between them
       is DRC clean, and build-row-gap: the same row with one empty site
       is not. The routed block fills every empty site with 20 fill_1 and
       166 fill_2, and Magic finds no error in it flat (``make block`` on
       commit c34f977, doc/block.rst).
   * - 18
     - min3_1's B and C offer one mcon site each, both on the met1 track at
       y = 1.295 um.
     - low
     - Two or more access points per pin wherever the cell allows.
     - min3_1's B now reaches (0.72, 1.295) and (1.20, 1.295), and C
       (2.64, 1.295) and (2.64, 1.665). ``build-pin-access`` in
       tests/build.test counts the crossings of every pin of the built LEF.
       isolo_1's A and SLEEP_B reach two crossings each and X six
       (``build-pin-access-isolo_1``). In the routed block the detailed
       router finds access to every pin of every cell; ``make block``
       fails on any "No access point" (block-route-no-access in
       tests/block.test).
   * - 19
     - A 1.8 V specify delay (0.12 ns for min3_1) lies below every 0.9 V
       table, so one Verilog view fails liberty at the low corners.
     - high
     - ``verilog/vddl/CELL.v`` with specify from tt_025C_0v90.
     - ``make verilog`` writes ``verilog/vddl/CELL.v`` from the
       tt_025C_0v90 Liberty, and ``[[rebuilt]]`` of the low-domain
       configuration compares it with its build/ copy; its liberty check
       passes at both low corners.
   * - 20
     - A patched voter in the netlist leaves the routed GDS as it was.
     - high
     - Block faults rebuild the block, and the bench fails on any missing
       net.
     - The ``[[fault]]`` adder4_own_carry has ``build = "make block"``:
       the copy is placed, routed, written and extracted again from the
       patched netlist, whose schematic ``make block`` also writes. The
       bench refuses a netlist without a net that it samples or forces
       (adder4-check-nets-missing, adder4-check-nets-extracted).
   * - 21
     - A stated minimum of 0.80 V passes the old 0.8 V row yet leaves
       10 mV at 0.81 V, and the bench fed A from an ideal source.
     - high
     - Both ss corners run VDDL at 0.81 V, the margin row is 0.71 V, and A
       is driven by maj3_1.
     - The lsup_vddl bench drives A from the extracted maj3_1 at VDDL
       (tcl/lsup.tcl), and its three rows pass at tt, ss and ss_n40C_1v60
       with VDDL at 0.81 V at both slow corners (``signoff run`` on the
       change that added lsup_1). tests/lsup.test: lsup-point-held,
       lsup-bench-no-stated.
   * - 22
     - The low corners would reuse the 1.5 ns transition index against
       output transitions of about 100 ns.
     - high
     - A transition and load index per low corner, and max_transition from
       measurement.
     - Each low corner has a seven-point transition index in
       tech/corners.tcl, to 40 ns at tt_025C_0v90 and 2.5 us at
       ss_n40C_0v81, which ``make index`` (``kilmaj::index_build``) checks
       against the slowest output transition of the low-domain cells there
       (30.3 ns and 2.14 us) and would extend. max_capacitance is then the
       last load; ``char-max-transition-low`` compares max_transition with
       a second deck, and ``char-index-*`` test the extension.
   * - 23
     - No budget line covered the block bench.
     - medium
     - ``make bench`` times one block run at the cold corner before the
       block lands.
     - ``make bench-adder4`` times one whole run at ss_n40C_1v60 and the
       fault copy's ``make block`` (doc/budget.rst).
   * - 24
     - 35 windows at three corners and again per block fault come to about
       100 minutes on 2 cores.
     - high
     - Three rotating forcing windows, ``make prove`` for two of the block
       faults, one block fault on the specification row.
     - 18 windows, three of them forcing; adder4_upper_voter and
       adder4_swapped_sums run ``make prove`` (seconds), and adder4_own_carry
       alone runs the specification row at three corners. The time of a run
       is in doc/budget.rst.

Found while building maj3_1 and the comparison with the kit (step 3):

.. list-table::
   :header-rows: 1

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 25
     - maj3_1's X fall at ss_n40C_1v60, 10 ps input, 0.5 fF, takes longer
       than the characteriser's first hold (0.25 ns). The delay measure
       found no crossing and the run stopped, though the hold was meant to
       double until the edge settles.
     - high
     - The output level at the end of each window is read before any
       measure; an edge that has not settled is run again with twice the
       hold.
     - tests/char.test char-slow-edge-held on that very edge, and the
       maj3_1 Liberty at ss_n40C_1v60. Run again with the change, min3_1 at
       tt and maj3_1 at ss came out byte for byte the same; CI's rebuilt
       check compares all six.
   * - 26
     - The kit's ss_100C_1v60 Liberty has another index than its tt one
       (0.01 ns to 5 ns, 0.5 fF to 331 fF), so the comparison's tt points
       have no kit entry at ss.
     - medium
     - The study grid and the two points are taken from the kit cell's own
       index at each corner; a point off a table's grid is an error, never
       interpolated. The kit gives fa_1's SUM a load index 0.15% to 0.39%
       below COUT's, so each output's points come from its own index, and M
       and C, characterised on one grid, are read at their entry within 1%
       with the gap listed under the table.
     - tests/compare.test compare-points-from-kit, compare-off-grid,
       compare-points-per-output and compare-grid-tolerance.
   * - 27
     - A 5 x 5 grid of index positions 0, 2, 3, 4, 6 failed kitref's arcs
       check between points: C to X rise at 891 ps, 15.9 fF, 396 ps in the
       table against 422 ps in ngspice (-6.3%).
     - medium
     - Positions 0, 2, 4, 5, 6, which keep 0.65 ns where the delay bends.
     - ``make compare``: kitref's arcs check passes 94 of 94 for maj3_1 at
       tt and ss, and 213 of 213 with the kit's fa_1 beside it.
   * - 28
     - kitref's reference check at ss: median error 10.05% (limit 10%); tt
       is 6.55%. The kit's A fall at 79.4 ps, 4.36 fF is 611 ps on
       libs.tech/combined, 731 ps on libs.tech/ngspice and 773 ps in the
       kit's table.
     - medium
     - None in the project: signoff fixes the combined models and the
       limit is not raised. The miss is listed as
       unmet:study:kitref_ss_median.
     - ``make compare`` (doc/compare.rst). Since the kit's fa_1 joined
       kitref, the run's median pools both cells (8.0% at tt, 7.9% at ss)
       and its verdict is PASS; maj3_1 alone is still 10.1% at ss, in the
       summary's R column.

Found while building fa_1 (step 4):

.. list-table::
   :header-rows: 1

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 29
     - With fa_1 in the library, signoff's abutment array put tap_1 in one
       row diagonally beside maj3_1 and min3_1 in the next. Their nsdm
       touched at one corner on the shared VGND rail, and so did the two
       taps' psdm (nsdm.1, nsdm.2, psdm.1 and psdm.2 at x = 24.48 um,
       y = 13.32 um). Taps placed in a checkerboard meet the same corner in
       any block.
     - high
     - Every logic cell carries its implants 0.19 um past both rails, and
       tap_1 holds its own back 0.19 um from them (its tap diffusions move
       inwards with them), as the kit's tapvpwrvgnd_1 does. Like implants of
       the two rows now overlap 0.38 um at the corner.
     - ``signoff run signoff/kilmaj.toml --only drawn``: abutment 1 of 1.
       tests/template.test template-implants-logic and
       template-implants-tap read the hints, and tests/build.test
       build-implants-min3_1 and build-implants-tap_1 read the GDS.
   * - 30
     - Three cells built at once (``make -j3``) gave a tap_1 LEF without its
       VERSION header in three of four tries. Magic locks every layout that
       it opens, and the build of tap_1 found tap_1 already held by another
       build's DRC wrapper, opened it read-only and wrote its LEF without
       the header.
     - medium
     - ``kilmaj::build`` turns Magic's file locking off, since a build only
       reads layouts. Five parallel builds of the four cells then gave LEF
       files equal to the committed ones.
     - tests/build.test build-tap-while-locked builds tap_1 while another
       Magic holds it; it fails without the change.

Third review
------------

Found by measurement on commit b0e0ed8, with min3_1, maj3_1 and fa_1
landed, and by a random draw of 50 layout mutations of fa_1 and maj3_1.
Row 34 goes with the issue that merges the Liberty for the block.

.. list-table::
   :header-rows: 1

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 31
     - maj3_1's XN6 drawn 0.63 um wide instead of 0.65 um (DRC clean)
       passed ``kilmaj::lvs`` on "Final result: Circuits match uniquely.",
       while netgen's next line said "Property errors were found." and
       ``signoff run --only lvs`` failed.
     - medium
     - ``kilmaj::lvs`` fails on a property error after the final result,
       and names each device with its property in the layout and in the
       schematic, as netgen gives them.
     - tests/lvs.test: lvs-width-mismatch (a schematic with XN6 at 0.55 um
       fails with "XN6 (layout device 7) w 0.65 in the layout, 0.55 in the
       schematic"), lvs-width-committed, and lvs-judge-* on netgen's report,
       a final line with no property line (passes) and a garbled final line
       (fails).
   * - 32, 35
     - A VGND or VPWR rail contact of fa_1 moved 40 nm or 60 nm along the
       rail, or one of maj3_1 moved 60 nm up, passed ``kilmaj::build`` and
       ``kilmaj::lvs`` and failed only ``signoff``'s abutment (ct.1_b). The
       wrapper mirrored the cell about VPWR against itself, and a contact
       moved along the rail is its own image.
     - high
     - The wrapper also holds a second copy of the cell between two copies
       of itself, with a tap_1 flipped about each rail at every site of its
       width, four sites from the first group so that their nwells keep
       nwell.2a. A contact off the site grid then partly overlaps a tap's
       contact or a neighbour's. A build takes about 1 s a cell, as before
       (``make cell-CELL OUT=build`` pinned to two cores).
     - tests/build.test: build-maj3_1_rail_contact_40nm and
       build-fa_1_rail_contact_60nm apply the patches of tests/faults to a
       copy, and the build fails with "This layer can't abut or partially
       overlap between subcells"; the wrapper of b0e0ed8 gave DRC count 0
       on both. build-wrapper-placements reads the saved wrapper back.
   * - 33
     - A 2-core ``.ci/run`` spent most of its time characterising three
       cells at three corners (16.8 of 19.3 minutes on the machine of the
       review; here a 2-core ``.ci/run`` took 813 s and
       ``taskset -c 0,1 make -j2 lib`` alone 715 s). The low-domain corners, five more cells and the block bench
       would not fit in 60 minutes.
     - high
     - Points are set by ``alter`` with no ``reset``, which had parsed the
       circuit again on every run. One transient measures every output
       that an edge moves. A session serves every corner of its process.
       ``make lib`` runs a worker pool, fa_1 first. The step check chooses
       ``reltol`` and guards a looser one at every input transition of the
       index at the lightest load, and the
       first hold follows the cell's own settling. No point, threshold,
       index or bound was dropped.
     - ``taskset -c 0,1 make bench`` and the 2-core ``.ci/run`` in
       doc/budget.rst. tests/char.test: char-shared-transient,
       char-session-second-corner, char-session-dies, char-setting-*,
       char-pool-*; tests/bench.test: bench-moved-*.

Fourth review
-------------

Finding 36 of the plan's review, and what the shifter's issue found.

.. list-table::
   :header-rows: 1

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 36
     - A bench that waits about 1 us for A reads 0 near 0.71 V at ss, -40 C,
       where maj3_1 stops switching, and passes the 10 mV-below row on a
       void run.
     - high
     - The bench and the sweep wait for A in windows of 2 us (10 us at
       ss_n40C_1v60), each doubled twice, and print whether A moved and
       settled. A step counts only where maj3_1 moved A across half of
       VDDL; a run in which A moved at neither point fails. An A that moved
       but did not settle is held off its level by the shifter's own input
       stage, which draws current through A, and is no full swing: at tt
       10 mV below the minimum A stays near 0.15 V.
     - tests/lsup.test: lsup-point-full, lsup-point-held (moved, not
       settled, no full swing), lsup-point-driver-still (0.15 V: A never
       moves). The sweep stops with an error at a step where A did not
       move.
   * - 40
     - lsup_1 drawn with its lvt nfets 0.9 um wide passed DRC in the
       wrapper and LVS, and failed ``signoff``'s abutment: lvtn, 0.13 um
       from the VGND edge, came 0.26 um from its mirror image (lvtn.2), and
       shifted neighbours made a 0.35 um neck (lvtn.1a).
     - high
     - The lvt nfets are 0.85 um wide, so lvtn keeps 0.19 um from the edge.
     - ``signoff run`` abutment passes on the change that added lsup_1.
   * - 41
     - The stated minimum's second simulation, a DC sweep of VDDL, does not
       find the transient's loss at tt: the loss is dynamic (X wanders in a
       slow cycle through n2, X, P1c, n1 and P2), and ngspice needs gmin
       stepping at DC points between 0.59 V and 0.615 V.
     - medium
     - None yet. The case stays in and is a listed miss.
     - lsup-dc-check in tests/lsup.test, listed in signoff/pending as
       ``miss:test:lsup/lsup-dc-check``; ``make test`` prints it as MISS.
   * - 34
     - OpenSTA reading lib/kilmaj__tt/*.lib warns "library kilmaj__tt
       already exists" (STA-1140) for each file after the first.
     - low
     - One merged library per corner, written by the step that
       ``make release`` will reuse.
     - ``kilmaj::merge_liberty`` (doc/block.rst). tests/prove.test:
       prove-merge-opensta (OpenSTA reads the merged tt library with no
       warning), prove-merge-all-cells (five cells, lsup_1's VDDL
       voltage_map and pg_pin kept), prove-merge-other-corner and
       prove-merge-garbled (fail with the file's name).
   * - 39
     - pdngen leaves each domain's grid apart and the router does not route
       supply nets, so VGND comes out in pieces and lsup_1's met2 VDDL pin
       in a VPWR row stays off the VDDL grid.
     - high
     - The flow draws the rails and straps: two VGND straps across every
       VGND rail, two VDDL straps across the datapath's rails and one
       through each lsup_1's VDDL pin; ``make block`` extracts the block's
       metal (substrate and well contacts erased) and requires one VGND
       net, one VDDL net and every lsup_1 input stage gated by VDDL.
     - tests/block.test: block-supplies-split, -count-more, -count-fewer,
       -garbled, -missing, and block-built-supplies on the routed block.
       The ``[[fault]]`` entries adder4_vgnd_unstrapped ("VGND is 5
       nets") and adder4_shifters_unstrapped ("VDDL is 6 nets") are caught
       (``signoff run signoff/kilmaj.toml --only faults`` on commit
       c34f977).
   * - 37
     - The block as a cell would get the logic check at 6 ns a vector,
       while the carry ripples for about a microsecond at ss_n40C_1v60,
       and the entry lacked a Verilog, a block LEF and a bias for VDDL.
     - high
     - The ``[[cell]]`` adder4_tmr carries the cells' models with the
       netlist, the CLASS BLOCK LEF, ``bias = {VDDL = "vddl"}``, VDDL
       levels on every bit of A, B and CI, ``step_ns = 3000`` and the
       bench's fault-free vectors with its SLEEP_B window.
     - ``signoff run --only lvs,logic``: the block's logic items pass at tt,
       ss and ss_n40C_1v60 (8 steps each); CO ripples in 995 ns at
       ss_n40C_1v60 (``make adder4-ripple``). ``make bench-logic`` times
       the check.
   * - 38
     - The block bench's budget counted ten windows where the listed
       windows are at least fourteen.
     - high
     - The bench's windows are counted and timed before it enters CI.
     - 18 windows (adder4-windows-kinds); ``make bench-adder4`` times a cold
       run and the fault copy's ``make block``, and the 2-core CI time is in
       doc/budget.rst.

Fifth review
------------

Found by measurement on the landed library (commit cd2bb5e): the committed
lsup_1 run through a real rise.

.. list-table::
   :header-rows: 1

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 42
     - lsup_1 is left fighting after A rises. At tt, A from 0 V to 0.9 V,
       VPWR draws 2.34 uA at 5 ns and 1.83 uA at 20 us with n1 at 0.76 V,
       where the DC point of the same state has n1 at 1.74 V and 5.7 pA,
       so the Liberty, taken from the DC state, describes a state that
       operation never reaches.
     - high
     - lsup_1 redrawn as a current-mirror shifter (doc/cells/lsup_1.rst):
       the node that MB pulls down on A's fall is held only by the
       mirror's subthreshold current, and the pull-up that MA1 and MA2
       meet on the rise is weakened by A. The lsup_vddl bench prints
       VPWR's current 1 us after A settles high and low for the two locked
       rows, and the characteriser fails a cell whose settled window draws
       more than 10 nA over its state's DC current. The mirror's gate d
       still rests a subthreshold drop below VPWR, by design, and o is
       slow to reach VPWR at ss_n40C_1v60.
     - lsup_quiet_after_rise and lsup_quiet_after_fall at tt, ss and
       ss_n40C_1v60 (0.065, 0.187 and 0.283 nA after the rise); fault
       lsup_1_cut_restored; settle-quiet-lsup-cut and settle-quiet-min3_1
       in tests/settle.test; lsup-quiet-cut, lsup-quiet-dc-ss, and
       lsup-quiet-dc and lsup-nodes-rail, both listed misses.
   * - 44
     - The block flow is written for 4 bits. A 16-bit adder of the same
       structure routes clean only after tcl/floorplan.tcl's fixed rows
       (6 + 2) and 111 sites and block/flow.tcl's placement by instance
       name are replaced.
     - medium
     - Cells with generated names are placed by OpenROAD's own placer
       (``global_placement`` and ``detailed_placement``, one thread, a
       blockage over the VPWR rows so that they stay in the datapath
       rows); only the chains, voters, shifters, clamps and buf_2 are
       placed by rule and fixed. The flow fails when any other cell has no
       place by rule or a placed cell leaves the datapath rows. The
       floorplan grew to 10 + 2 rows of 120 sites for ERR's 51 cells. The
       next release's blocks take their width from their own netlists.
     - ``make block`` with ERR's 50 synthesised cells and err_driver
       (1357.04 um2 at 0.590, 0 route and 0 antenna violations, Magic DRC
       0); block-placed-by-domain-full and -datapath and block-determinism in
       tests/block.test.
   * - 45
     - Single-input arcs misread the voters of a voted datapath. On the
       routed block with ERR at tt, the datapath at 0.9 V, OpenSTA reads
       CI to CO falling in 24.81 ns against 20.15 ns in ngspice on the
       extracted block (+23%), and the carry into bit 3 in 17.71 ns
       against 14.31 ns; the rise agrees within 3%. Of the 4.66 ns, 3.85 ns
       lie in the four maj3_1 voters: the three chains switch in
       lockstep, so each voter's three inputs fall together, while its
       arc assumes one at a time (at bit 0, 3.00 ns with one input
       switching against 1.99 ns with all three).
     - low
     - None in Liberty, which has no arc for inputs that move together.
       The datasheets of maj3_1 and min3_1 give the delay with all three
       inputs switching together beside the slowest single-input arc
       (kilmaj::lockstep, char/maj3_1_lockstep.txt and
       char/min3_1_lockstep.txt). The arcs are pessimistic for the
       ripple's maximum delay, and the ripple has no hold check.
     - ``make sta`` against ``make adder4-ripple`` at tt (doc/block.rst,
       Timing); tests/lockstep.test holds the lockstep figures to a
       second simulation; the per-stage and one-input runs were made by
       hand and are not committed.
   * - 46
     - The block's timing was read from the wrong supply. The flow reads
       the merged 1.8 V library for a datapath that runs at 0.9 V (tables
       6 to 9 times fast). With both tt libraries read in one OpenSTA run,
       the datapath cells link to kilmaj__tt_025C_0v90 but are timed with
       the 1.8 V tables: OpenSTA takes every instance's delays from the
       last library read that holds the cell's name, ``replace_cell``
       changes only the link, and a corner needs every cell in its
       libraries.
     - medium
     - ``make sta`` times the block in two runs, each reading every cell
       name from one library: the datapath with the low-domain library
       (and lsup_1's 1.8 V group, which loads each shifter input), and
       the boundary cells with the 1.8 V library, each lsup_1 input
       starting at the datapath run's arrival and VDDL-level transition.
       Each run checks the libraries it read, that every driver is
       annotated, and that no other warning was printed. It reads the
       release's libraries as well as the repository's.
     - sta-low-library-by-hand (a voter's delays equal the 0.9 V tables by
       hand, 6.4 times the 1.8 V ones), sta-stitch-one-run,
       sta-one-run-last-library (the failing case, kept) and the report
       and log cases in tests/sta.test.
   * - 47
     - Nothing checks the block's antennas. ``signoff`` does not judge
       them, and ``make block`` routed and passed whatever charge a wire
       collects on a gate: a scratch min3_1 whose C input (0.2475 um2 of
       gate, no diffusion on its net) is reached by 142.4 um of met1 from
       a pin reaches a met1 side-area ratio of 404 against the tech LEF's
       400, and nothing refused it.
     - medium
     - block/flow.tcl runs OpenROAD's ``check_antennas`` after detailed
       routing, and ``kilmaj::antenna_check`` takes the net and pin counts
       from the log and the nets from its report. ``make block`` fails on
       any violation, on a missing report and on a count or report line
       that does not parse. Both variants give 0 violations (commit
       2121684); the highest ratio is met1 side area, 64.5 of 400 in the
       whole block and 45.4 of 400 in the datapath (``check_antennas
       -verbose`` run by hand on the routed databases of commit 12c0a17).
     - antenna-scratch-over (142.4 um, 404.01, fails on net far) and
       antenna-scratch-under (139.6 um, 396.09, passes) in
       tests/antenna.test; the report and log cases (one violation, report
       and log disagreeing in both directions, missing, garbled, counted
       twice); antenna-built-full and antenna-built-datapath on ``make
       block``'s output. Because ``check_antennas`` reports no violation on
       a gate whose LEF gives no area (a 227 um wire at 644 of 400 read 0
       once min3_1's ANTENNAGATEAREA was removed, in a scratch run), ``make
       block`` first runs kilmaj::antenna_areas on every LEF that the flow
       reads and fails unless each input pin has a positive ANTENNAGATEAREA
       and each output pin a positive ANTENNADIFFAREA (antenna-areas-* in
       tests/antenna.test).

Sixth review
------------

Found by reading the changed plan and the work items of the small cells
and the error flag before they were filed.

.. list-table::
   :header-rows: 1

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 48
     - buf_2 could never pass the low-domain routed check. signoff's
       routed check asks that a configuration's block use every row cell
       of that configuration; the low-domain configuration routes the
       datapath alone, and buf_2's one use drives SLEEP_B in the VPWR rows,
       so kilmaj_vddl's routed check would fail for good once buf_2 were
       listed there.
     - high
     - buf_2 is a cell of the 1.8 V configuration only, and is drawn with
       its use: sleep_buffer drives SLEEP_B to the five clamps in row 7 of
       the whole block. inv_1, in both configurations, restores S[0]'s
       voter in the datapath; inv_2 and conb_1 are drawn with the error
       flag, which gives them their uses.
     - ``routed`` in the CI run of commit 2f35973: kilmaj uses buf_2,
       inv_1 and every other row cell as drawn (LVS 711 devices), and
       kilmaj_vddl uses inv_1 and every other row cell of its
       configuration (LVS 600 devices); doc/cells/buf_2.rst.
   * - 49
     - The budget does not hold once ERR is in the block. ERR mapped as
       planned is about 47 gates on a block of 708 devices, and the
       block's benches took about 910 s of the 1778 s that CI took alone
       on 2 cores, so ERR would add about 800 s.
     - high
     - ERR was priced before the bench ran on it: ``make bench-adder4``
       and ``make bench-logic`` on the block with ERR, and adder4_fault
       with and without ERR at each corner (doc/budget.rst). The levers
       were taken: ``abc -g cmos2,AND,OR``, the smallest of the mappings
       tried (492 devices against 536 for the plan's gate list), and one
       conb_1. No window was dropped and no settle time shortened.
     - doc/budget.rst: adder4_fault at the three corners took 171 s
       without ERR and 348 s with it (1228 devices); the 2-core CI of
       commit 5dff0c9, alone, took 1571 s (26.2 minutes) against 1519 s
       for 2f35973 without ERR.
   * - 50
     - Plain Yosys mapping fails on the library or misuses the clamp.
       ``abc -liberty`` on a low-domain library finds no AND2, NAND2, OR2
       or NOR2 and stops, and on the 1.8 V library it maps AND and OR onto
       isolo_1.
     - medium
     - The release ships the block's own synthesis route (ABC's gate list,
       block/techmap.v onto min3_1, maj3_1 and inv_1 with one input tied,
       ``hilomap`` onto conb_1), which never uses isolo_1 or lsup_1 as
       logic.
     - tests/release.test maps a small design of its own onto every merged
       library of the release with the shipped route and fails if
       isolo_1 or lsup_1 appears or any cell other than min3_1, maj3_1,
       inv_1 and conb_1 is used.
   * - 51
     - The SLEEP_B window cannot see a missing clamp. The bench's SLEEP_B
       window and the logic check's SLEEP_B vector added 5 + 2 with no
       carry, so S[3] and CO were 0 even without their clamps, and the
       proof held SLEEP_B at 1. A netlist whose S[3] bypasses its isolo_1
       passed adder4_fault, the logic check, ``make prove`` and LVS (whose
       schematic is written from the same netlist).
     - medium
     - The SLEEP_B window adds 0xF + 0xF with every carry-in at 1, so that
       all five outputs are 1 behind their clamps and read 0 only through
       them. It follows the last paper window, and a second 0 + 0 window
       keeps a carry-free window before each 0xF + 1 ripple (18 windows).
       The logic check's SLEEP_B vector takes the same inputs. ``make
       prove`` adds a proof that S and CO are 0 with SLEEP_B low for all
       2048 values of A, B and the three carry-ins
       (block/adder4_prove_sleep.v).
     - ``[[fault]]`` adder4_s3_unclamped (S[3] driven by its shifter, the
       clamp left out) must fail ``make prove`` on the sleep proof alone,
       as prove-s3-unclamped in tests/prove.test does on a copy;
       adder4-decode-sleep-unclamped (each output at 1 in the sleep window
       gives sum_ok 0) and adder4-decode-sleep-margin (S[3] at 0.179 V
       passes, at 0.181 V fails) in tests/adder4.test; adder4-windows-ripple
       and adder4-windows-patterns for the window order.
   * - 52
     - The ERR proof would prove the RTL, not what is placed. Every window
       that needs ERR = 1 disagrees at bit 0, so an ERR blind to bits 1 to
       3, or with a tie on the wrong rail, passes the bench, and a proof
       of block/adder4_err.v does not see the mapped netlist.
     - medium
     - ``make prove`` maps ERR with ``make block``'s own procedure
       (kilmaj::synthesise) and proves the mapped netlist through the
       cells' Verilog models: ERR 0 for all 512 inputs without a fault, 0
       with SLEEP_B low, and under each of the 48 stuck chain outputs equal
       to the comparison of the stuck value with the net's true value, so
       that a blind bit or a wrong tie fails.
     - ``[[fault]]`` adder4_err_blind_bit (bit 2 left out of
       block/adder4_err.v) fails 12 of 50 proofs, every fault at bit 2;
       tests/prove.test applies it to a copy and also maps ERR_N in place
       of ERR (49 of 50 fail); tests/synth.test maps a known small RTL by
       hand and refuses a cell left unmapped, isolo_1 and lsup_1.

Seventh review
--------------

Found by measurement on the landed lsup_1 redraw (commit 17c7c6e): the
extracted cell at the skewed and fast process sections, the fall after a
real rise against the committed Liberty, and random Liberty points. Rows
54 and 55 (lsup_1's rise at slow nfets and fast pfets, and the naming of
the kit's skewed sections) belong to the next release and stand in the
plan until its configuration of ratioed cells is built.

.. list-table::
   :header-rows: 1

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 56
     - lsup_1's table fall is slow at ss, -40 C, after a real rise. 2 us
       after a rise at ss_n40C_1v60, o is at 1.23 to 1.25 V, not VPWR, so
       the fall takes 1079.6 ps against 1120.6 ps in the table at 0.08 ns
       and 5 fF (-3.7%), and -1.9% at 0.4 ns and 30 fF; at tt and ss within
       0.7%. The characteriser's quiet check cannot see it, because the
       current stays under 10 nA.
     - low
     - None in Liberty: a fall soon after a rise can be far slower or
       faster than the table, which bounds neither delay. lsup_1's
       datasheet and the datasheet index say so.
     - doc/datasheets/lsup_1.rst and doc/datasheets/index.rst
       (datasheet-current in tests/datasheet.test keeps them as the
       generator writes them).

Found after the release
-----------------------

.. list-table::
   :header-rows: 1

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 57
     - Under the block's gate loads, conb_1 powers up with HI and LO near
       half VDDL, far beyond 1 us at ss_n40C_1v60; ERR reads 1 meanwhile.
     - low
     - The documents say so.
     - doc/cells/conb_1.rst (Power-up), doc/block.rst (The error flag).
   * - 58
     - lsup_1 drew 909 nA for microseconds after a 1.1 ns low glitch of A
       that left X high (tt).
     - high
     - XPR senses o low, and XNM1 and XNM2 pull d, so the mirror refills o.
     - lsup_vddl's glitch sweep; fault lsup_1_glitch_restored.
