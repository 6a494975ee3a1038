The block's netlist
===================

block/adder4_tmr.v is the structural netlist of adder4_tmr, the library's
4-bit voted adder. ``make prove`` proves it in Yosys, ``make block``
places and routes it in two supply domains, and the adder4_fault bench
runs the extracted block in ngspice at every corner.

Netlist
-------

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - domain
   * - A[3:0], B[3:0]
     - in, shared by the three chains
     - VDDL
   * - CI[2:0]
     - in, carry-in of chains a, b and c
     - VDDL
   * - SLEEP_B
     - in, low holds every output at 0
     - VPWR
   * - S[3:0], CO
     - out
     - VPWR
   * - ERR
     - out, 1 when the three chains' carries or sums differ at any bit
     - VPWR
   * - VPWR, VDDL, VGND
     - supply (under ``USE_POWER_PINS``)
     -

.. list-table::
   :header-rows: 1

   * - instances
     - cell
     - count
   * - fa_a_I, fa_b_I, fa_c_I: bit I of each chain
     - fa_1
     - 12
   * - vc_K_I_voter: chain K's carry into bit I + 1, from the three
       chains' carries of bit I (bits 0 to 2, and chain a at bit 3, CO)
     - maj3_1
     - 10
   * - vs_1_voter to vs_3_voter: the sums of bits 1 to 3
     - maj3_1
     - 3
   * - vs_0_minority: the minority of the three chains' bit 0 sums
     - min3_1
     - 1
   * - vs_0_inverter: restores S[0]'s voted sum from the minority
     - inv_1
     - 1
   * - s_I_shifter, co_shifter
     - lsup_1
     - 5
   * - s_I_clamp, co_clamp
     - isolo_1
     - 5
   * - sleep_buffer: drives SLEEP_B to the six clamps, so that the port
       sees one input
     - buf_2
     - 1
   * - err_logic: ERR's complement from the twelve chain carries and the
       twelve chain sums, synthesised from block/adder4_err.v (below);
       its instances keep generated names (``_50_`` to ``_100_``)
     - min3_1, maj3_1, inv_1, conb_1
     - 39, 8, 2, 1
   * - err_driver: ERR from its complement, across the rows to the
       shifters
     - inv_2
     - 1
   * - err_shifter, err_clamp: ERR to VPWR and its clamp
     - lsup_1, isolo_1
     - 1, 1

Every instance carries ``keep``, so that no pass merges the chains. The
datapath cells (fa_1, maj3_1, min3_1, inv_1, inv_2, conb_1) run on VDDL
(their VPWR and VPB pins on VDDL); lsup_1 takes VDDL as its input supply,
and lsup_1, isolo_1 and buf_2 run on VPWR. Each configuration's routed
block uses every row cell of that configuration: the whole block every
cell of the 1.8 V one, and the datapath min3_1, maj3_1, fa_1, inv_1, inv_2
and conb_1 with the taps and fills of the low-domain one, where ERR's
driver leaves straight to the variant's ERR port. The net
names are those of the proof: c_K_I and s_K_I are chain K's COUT and SUM
of bit I, vc_K_I its voted carry, vs_I the voted sums.

The error flag
--------------

A voter masks a faulty chain, so a dead chain would go unnoticed until a
second one fails. ERR is 1 when, at any bit, the three chains' carries or
sums are not all equal. block/adder4_err.v describes its complement,
ERR_N, as behavioural RTL, and ``make block`` and ``make prove`` map it
onto the library with the same procedure, kilmaj::synthesise
(tcl/synth.tcl):

1. ``synth -top adder4_err -flatten``, then ``abc -g cmos2,AND,OR``, which
   maps to NAND2, NOR2, AND2 and OR2 with CMOS gate costs.
2. block/techmap.v: NAND2 and NOR2 become min3_1 with C tied to 0 or 1,
   AND2 and OR2 maj3_1 with C tied to 0 or 1, inverters inv_1. Any other
   cell left after the map stops the run with its name, so isolo_1 and
   lsup_1 can never serve as logic.
3. ``hilomap -singleton`` gives every tied input a conb_1 output, and the
   two tie cells that it leaves are made one conb_1. ``rename
   -enumerate`` names the cells.
4. The mapped module gains its supply ports under ``USE_POWER_PINS``, and
   the block's netlist and schematic read it and flatten it.

The library has no NAND2 or NOR2, so every two-input gate takes a
three-input cell. The variants below were mapped from the same RTL (three
forms of it mapped alike); devices are counted from cdl/.

.. list-table::
   :header-rows: 1

   * - ABC gates (``hilomap -singleton``)
     - min3_1, maj3_1, inv_1, conb_1
     - devices
   * - ``-g AND,NAND,OR,NOR``
     - 16, 31, 0, 2
     - 536
   * - ``-g cmos2`` (NAND2, NOR2)
     - 47, 0, 10, 2
     - 494
   * - ``-g cmos2,AND,OR`` (chosen), one conb_1
     - 39, 8, 2, 1
     - 492
   * - ``-g cmos2`` without ``-singleton``
     - 47, 0, 10, 47
     - 584

ERR's 50 cells and its inv_2 driver took the extracted block from 711 to
1228 devices, and lsup_1's growth to 21 devices brought it to 1258. The
one conb_1 ties 25 C inputs to HI (17 min3_1, 8 maj3_1), about 58 fF of
pins, and 22 to LO, about 57 fF. In the block it runs on
VDDL, where the low-domain Liberty allows 155.65 fF on each output; its
1.8 V Liberty allows HI only 54.8 fF at ss and 44.1 fF at ss_n40C_1v60,
which do not apply to this use.

After power-up, ERR is valid only once conb_1 has reached its rails, which
at ss_n40C_1v60 takes far longer than ERR's own settling. Until then ERR
can read 1 with no fault.

Merged Liberty
--------------

Each per-cell Liberty file is a library named ``kilmaj__CORNER``, and
OpenSTA warns "library kilmaj__tt already exists" (STA-1140) for every file
after the first. ``kilmaj::merge_liberty CORNER`` writes one library of the
corner to build/merged/ from the committed cell files: one header, which
every file must share and which keeps VDDL's voltage_map, and every cell
group. A file of another corner, a second cell group in one file or an
unclosed group fails with the file's name. ``make release`` will reuse it.

make prove
----------

``make prove`` (kilmaj::prove, tcl/prove.tcl) runs one Yosys script:

1. The netlist against the merged tt Liberty: ``hierarchy -check`` (every
   cell and port exists) and ``check -assert`` (no undriven or multiply
   driven net).
2. The netlist with the cells' Verilog models under the harness
   block/adder4_prove.v, which ties the three carry-ins to one input ci and
   holds SLEEP_B high. ``sat`` proves that {CO, S} equals A + B + ci for
   every value of the nine inputs (all 512 combinations), and that each of
   the ten voted carries equals the true carry of its bit.
   ERR, synthesised by kilmaj::synthesise exactly as ``make block`` does
   it and entering through the cells' models, never the RTL, is proved 0
   for every input.
3. The netlist under a second harness, block/adder4_prove_sleep.v, which
   holds SLEEP_B low and leaves A, B and the three carry-ins free: ``sat``
   proves S, CO and ERR 0 for all 2048 inputs, so an output that bypasses
   its clamp fails.
4. The proof of step 2 under each of the 48 single faults: one chain's
   COUT or SUM at one bit, disconnected from its fa_1 and tied to 0 or to
   1. ERR must then equal the harness's comparison of the stuck value with
   the net's true value, so it is 1 for exactly those inputs where the
   stuck value is wrong.

Every proof is logged under its name, and the run fails on any Yosys error,
on any proof without Yosys's "SUCCESS" line, and on a proof missing from
the log. It took 0.57 s pinned to two cores (``time taskset -c 0,1 make
prove``, on the change that added it).

.. list-table::
   :header-rows: 1

   * - planted fault
     - patch of block/adder4_tmr.v
     - result of make prove
   * - adder4_upper_voter
     - S[2]'s voter wired maj(s_b, s_b, s_a)
     - caught: 2 of 50 proofs fail, s_b_2 stuck at 0 and at 1
   * - adder4_swapped_sums
     - S[1] and S[2] exchanged at their clamps
     - caught: 49 of 50 proofs fail, the clean one first
   * - adder4_s3_unclamped
     - S[3] driven by its shifter, s_3_clamp left out
     - caught: 1 of 50 proofs fail, the sleep proof
   * - adder4_err_blind_bit (patch of block/adder4_err.v)
     - bit 2's carries and sums left out of ERR
     - caught: 12 of 50 proofs fail, every fault at bit 2; the bench
       cannot see it, because every window that needs ERR = 1 disagrees at
       bit 0 as well
   * - prove-missing-voter (a test case of tests/prove.test)
     - S[2]'s voter removed
     - fails before the proofs: ``Wire adder4_tmr.\vs_2 is used but has
       no driver``

The four faults are ``[[fault]]`` entries of signoff/kilmaj.toml with
``command = "make prove"``.

make block
----------

``make block`` (kilmaj::block, tcl/block.tcl) runs four steps, for the
whole block into build/block/ and for the datapath alone into
build/block_datapath/:

1. kilmaj::synthesise maps ERR's logic (above), and Yosys reads the
   netlist with it against the merged tt Liberty (``hierarchy -check``,
   ``check -assert``), flattens it and writes it as plain Verilog, which
   OpenSTA reads. For the datapath it first removes lsup_1, isolo_1,
   buf_2, S, CO, ERR and SLEEP_B and makes vs_0 to vs_3, vc_a_3 and verr
   (ERR from its inv_2) its outputs.
2. OpenROAD runs block/flow.tcl with 2 threads: floorplan on the kilmaj
   site, ``tapcell -distance 13.2`` with tap_1 as tap and end cap, the
   chains, voters, shifters, clamps and buf_2 placed row by row and fixed,
   then ERR's 50 cells and err_driver placed by OpenROAD's own placer
   (``global_placement -skip_io -density 0.7`` and
   ``detailed_placement``, on one thread, a site of padding each side,
   with a blockage over the VPWR rows that is removed afterwards, so that
   they land in the datapath rows only), fill_1 and fill_2 in every empty
   site,
   the supply rails and straps, pins on met2 and met3, ``global_route`` and
   ``detailed_route``, then ``check_antennas``. No step is given a seed (this OpenROAD skips pin
   placement when ``place_pins`` gets ``-random_seed``), and a second run
   gives the same DEF byte for byte (block-determinism in
   tests/block.test). The run fails on an error, on "No access point", on
   any violation in the router's report, and on any antenna violation
   (kilmaj::antenna_check reads the counts from the log and the nets from
   the report, and fails on a missing report or a line it cannot parse).
   ``signoff`` does not check the block's antennas, so this is the only
   check of them.
3. Magic reads the routed DEF with the cells' ``.mag`` views and writes
   the GDS and the CLASS BLOCK LEF (``lef write -hide``), and counts the
   DRC errors of Magic's full rules on a flat copy. (Checked in the
   hierarchy, each cell is judged alone as well, where a cell without a
   tap breaks nwell.4, LU.2 and LU.3: 70 such counts in the whole block
   and none between cells.)
4. The supplies check: Magic extracts a flat copy from which the
   substrate and well contacts are erased, so that only metal, contacts
   and vias join nets, and kilmaj::check_supplies requires exactly one
   net carrying VGND and one carrying VDDL (a pin left on a net of its own
   shows as a name such as ``PHY_EDGE_ROW_3_Left_11.VGND``), and as many
   lvt nfets gated by VDDL as there are lsup_1.

Floorplan
~~~~~~~~~

The core origin lies 7 sites and 1 row from the die origin, so that the
tracks, which ``make_tracks`` counts from the die origin, fall on the
cells' own; ``kilmaj::floorplan::check_origin`` (tcl/floorplan.tcl)
refuses any other origin with the offending figure ("3.365 um is not a
whole number of sites of 0.48 um").

Of the architecture's two ways to two domains, the flow makes the rows and
the domains in the database rather than leave a gap of two empty rows:
``initialize_floorplan``'s voltage domains remove every row within the
gap, so the domains could not share a VGND edge and 6.66 um of height would
be lost. Rows 0 to 9 (five pairs) hold the datapath on VDDL, rows 10 and
11 (one pair) lsup_1, isolo_1 and buf_2 on VPWR. The domains meet at a
VGND rail, with their nwells 3.14 um apart (nwell.2a asks 1.27 um). ERR
brought the two extra pairs of datapath rows, which the 6 rows of 111
sites could not hold at a routable density.

The rows are 120 sites wide, the fewest that fit six lsup_1 between the
taps and clear of the VGND straps with the right strap two sites from the
row end (by calculation from the taps in the DEF). The shifters are
abutted from site 5, two sites clear of the left VGND strap at site 3.
tapcell puts row 10's taps at sites 27 and 82 and its end caps at sites 0
and 119, so the second and the fifth shifter start just past a tap and the
sixth ends at site 116. lsup_1's met2 VDDL pin spans the cell's whole
width, so a VGND strap across it would short VDDL to VGND, and one at
site 117 would lie 0.09 um from it, where met2.2 asks 0.14 um. The right
VGND strap is therefore at site 118, 0.57 um clear of the last shifter,
with the end cap beyond it at site 119.

.. list-table::
   :header-rows: 1

   * - rows
     - domain
     - cells
   * - 0 and 1, 2 and 3, 4 and 5
     - VDDL
     - chains a, b and c: each fa_1 followed by its carry voter; the sum
       voters at the ends of rows 1, 3 and 5 (by rule)
   * - 0 to 9
     - VDDL
     - ERR's 50 cells and err_driver wherever the placer puts them: 24 of
       the 51 in the gaps of rows 0 to 5, 27 in rows 6 to 9 (the DEF of
       the change that grew lsup_1 to 17 sites)
   * - 10
     - VPWR
     - the six lsup_1, abutted from site 5 except where a tap
       intervenes (at sites 5, 28, 45, 62, 83 and 100)
   * - 11
     - VPWR
     - buf_2, then the six isolo_1 that it drives

Supplies
~~~~~~~~

pdngen builds one grid per voltage domain, and the router does not route
supply nets, so the flow draws the grid itself:

.. list-table::
   :header-rows: 1

   * - net
     - metal
   * - VGND
     - met1 rails on the even row edges; two met2 straps (sites 3 and 118)
       across every VGND rail of both domains, with the VGND pin
   * - VDDL
     - met1 rails on the odd edges of the datapath; two met2 straps
       (sites 5 and 113) across them, with the VDDL pin; one met2 strap
       through each lsup_1 from the lowest VDDL rail to the top of its met2
       VDDL pin
   * - VPWR
     - met1 rail on the high domain's odd edge; one met2 strap, with the
       VPWR pin, kept above the shifter row

.. list-table::
   :header-rows: 1

   * - planted fault (``[[fault]]`` of signoff/kilmaj.toml)
     - patch of block/flow.tcl
     - result of make block
   * - adder4_vgnd_unstrapped
     - no VGND strap, a stub under the pin only
     - refused: "VGND is 7 nets"
   * - adder4_shifters_unstrapped
     - no VDDL strap to the shifters
     - refused: "VDDL is 4 nets", "0 of 6 lsup_1 input stages have their
       gate on VDDL"; abutted shifters share their VDDL pins, so s_1 to
       s_3 make one net and co and err another

Both were caught by ``make block`` on patched copies of the change that
grew lsup_1 to 17 sites.

Results
~~~~~~~

From ``taskset -c 3 make block`` on the change that grew lsup_1 to 17
sites (flow.txt, flow.log and drc.txt of each run), and the routed figures
of ``signoff run CONFIG --only routed`` on that build.

.. list-table::
   :header-rows: 1

   * - figure
     - adder4_tmr
     - adder4_tmr_datapath
   * - core (um)
     - 57.60 x 39.96 (120 sites, 12 rows)
     - 57.60 x 33.30 (120 sites, 10 rows)
   * - die (um)
     - 64.32 x 46.62
     - 64.32 x 39.96
   * - cell area, taps and fills aside (um2)
     - 1385.81
     - 1168.43
   * - utilisation
     - 0.602
     - 0.609
   * - fa_1, maj3_1, min3_1, inv_1
     - 12, 21, 40, 3
     - 12, 21, 40, 3
   * - inv_2, conb_1
     - 1, 1
     - 1, 1
   * - lsup_1, isolo_1, buf_2
     - 6, 6, 1
     - none
   * - tap_1, fill_1, fill_2
     - 52, 49, 236
     - 44, 51, 187
   * - signal wire (um), vias
     - 2572, 738
     - 2300, 675
   * - pins without access, route violations
     - 0, 0
     - 0, 0
   * - antenna violations (``check_antennas``), highest ratio
     - 0, met1 side area 91.2 of 400 (herr at err_clamp/A)
     - 0, met3 side area 39.9 of 400 (CI[1] at fa_b_0/CIN)
   * - Magic DRC count, flat
     - 0
     - 0
   * - supplies
     - one VGND, one VDDL, 6 lsup_1 gates on VDDL
     - one VGND, one VDDL
   * - ``routed`` in signoff
     - PASS (signoff/kilmaj.toml): every row cell used as drawn, LVS 1258
       devices match, Magic and KLayout DRC clean
     - PASS (signoff/kilmaj_vddl.toml): every row cell used as drawn, LVS
       1096 devices match, Magic and KLayout DRC clean
   * - make block, both variants, pinned to one core
     - 32 s together
     -

Each figure of the table is checked once by other means in
tests/block.test: the cell area, utilisation and counts against a hand
calculation from the LEF sizes (block-figures-hand-full and -datapath),
and the router's wire total against the sum of the DEF's segments
(block-wire-second-full). The highest antenna ratios are from
``check_antennas -verbose`` run by hand on the routed databases of the
same build; ``make block`` runs the check without ``-verbose`` and reads
only the counts.

The low-domain configuration signs off the datapath alone: its library has
neither lsup_1, isolo_1 nor buf_2, and its routed LVS of the whole block
stopped with "isolo_1 is not in library.cells and has no [[cell]] entry".

Timing
~~~~~~

``make sta`` (kilmaj::sta, tcl/sta.tcl) times the routed block at tt in
OpenSTA, each domain at its own supply: the datapath (fa_1, maj3_1,
min3_1, inv_1, inv_2, conb_1 and ERR's logic) with kilmaj__tt_025C_0v90
and the boundary cells (lsup_1, isolo_1, buf_2) with kilmaj__tt. The
libraries are read from the folder that ``STA_LIBERTY`` names, such as the
release's build/release/kilmaj/lib. Without it, kilmaj::merge_liberty
writes them afresh into build/merged.

The parasitics come from OpenROAD's ``extract_parasitics`` on the routed
database (build/block/adder4_tmr.odb) with the kit's OpenRCX rules,
rules.openrcx.sky130A.nom.calibre in the kit's openlane folder, the file
that OpenLane's sky130A configuration chooses. Both runs read the one SPEF
(116 nets), and each must report every driver annotated. OpenRCX extracts
the routed wires between the cells, as the cells' own wiring is already in
their Liberty pin capacitances, so a carry net reads less than in Magic's
extraction of the block, which the bench simulates and which includes the
cells' wiring (vc_a_2: 2.7 fF against 7.1 fF). The inputs switch in
0.12 ns, the bench's 0.2 ns linear edge between 20% and 80%, and every
output carries 5 fF, as in the bench.

One OpenSTA run cannot bind a cell name to two libraries by domain. It
links each instance to the first library read that has its cell, but takes
the delays of every instance of a cell name from the last library read
that has it. Reading kilmaj__tt_025C_0v90 and then kilmaj__tt linked the
datapath to the low-domain library and timed it with the 1.8 V tables
(review row 46). The reverse order gives the 0.9 V tables, but only because
no cell name is used in both domains of this block. ``replace_cell`` onto
the other library's cell changes the link and not the tables. A corner
(``define_corners`` with ``read_liberty -corner``) times the whole design
with its own libraries and needs every cell in them, so a low-domain corner
stops with "Liberty cell kilmaj__tt/buf_2 for corner low/min not found".
We therefore time the domains in two runs, in each of which every cell
name is found in exactly one library:

1. The datapath run reads kilmaj__tt_025C_0v90 and lsup_1's group alone,
   cut from the 1.8 V library (kilmaj::sta_cell_library), so that each
   lsup_1 input loads its net with its own rise and fall capacitance.
   isolo_1 and buf_2 are black boxes, and any other black box fails the
   run. It reports the arrival and transition at each lsup_1 input, and
   at the loads of chain a's voted carries from CI.
2. The boundary run reads kilmaj__tt alone and starts each lsup_1 input
   at the datapath run's arrival and transition (``set_input_delay`` and
   ``set_assigned_transition`` on the pin). That transition is at VDDL
   levels, as lsup_1's tables were characterised with A on VDDL. It
   reports every output, then CO from the carry's own start.

A ``set_load`` on an lsup_1 input net would replace the net's extracted
capacitance rather than add to it, which is why the datapath run reads
lsup_1's view. kilmaj::sta_paths reads OpenSTA's full reports. It takes
each value by the column that it ends under and fails on a path without
its data arrival time, on a value that does not parse, on an arrival that
is not the last row's time and on a report without a path.

.. list-table::
   :header-rows: 1

   * - path at tt
     - OpenSTA, rising / falling
     - ngspice, rising / falling
     - OpenSTA against ngspice
   * - CI to vc_a_2, the carry into bit 3
     - 15.81 / 17.69 ns
     - 15.77 / 14.17 ns
     - +0.2% / +24.9%
   * - CI to CO
     - 21.77 / 25.13 ns
     - 22.13 / 20.31 ns
     - -1.6% / +23.7%

OpenSTA's figures are from ``make sta`` and ngspice's from ``make
extract-block`` and kilmaj::adder4_ripple at tt (the tt step of ``make
adder4-ripple``), both on the block that ``make block`` routed on the
change that grew lsup_1 to 17 sites. A second ngspice run with a 20 ps
time step moved CO by 0.06 ns rising and 0.12 ns falling.

OpenSTA reads the rise within 2% and the fall 4.81 ns (24%) slow. The
stages of the carry path show where. The ngspice stages are chain a's
nets crossing half VDDL in a copy of the ripple deck with a probe on each
(run by hand, not committed). OpenSTA's are the rows of its CO path, which
passes from chain to chain.

.. list-table::
   :header-rows: 1

   * - stage, falling
     - bit 0
     - bit 1
     - bit 2
     - bit 3
     - sum
   * - fa_1 CIN to COUT, ngspice
     - 2.61
     - 2.76
     - 2.95
     - 2.68
     - 11.00 ns
   * - fa_1 CIN to COUT, OpenSTA
     - 2.81
     - 3.09
     - 3.11
     - 2.93
     - 11.95 ns
   * - maj3_1 voter, ngspice
     - 1.88
     - 2.12
     - 1.85
     - 1.99
     - 7.84 ns
   * - maj3_1 voter, OpenSTA
     - 2.80
     - 2.96
     - 2.87
     - 3.24
     - 11.87 ns

lsup_1 and isolo_1 add 1.48 ns in ngspice and 1.31 ns in OpenSTA. Of the
4.81 ns, 4.03 ns are in the four voters. The three chains carry the same
bits, so each voter sees its three inputs fall together, and all three of
its pull-up paths conduct. Its Liberty arc is the single-input arc, one
input switching while the other two hold opposite values, so one series
pair pulls up. The fa_1 stages add 0.95 ns, partly because the slower
single-input voters hand them slower edges. On the rise the datapath stages
differ by no more than 9% either way, and the voters by 0.01 ns in all,
while lsup_1 and isolo_1 take 0.91 ns in OpenSTA and 1.13 ns in ngspice.

The same cause shows directly in the block at bit 0. With A held at 0xF
and B at 0, CI[1] at 1 and CI[2] at 0 leave only chain a's carry switching
into the bit 0 voters, which then see one input at a time (again by hand,
not committed).

.. list-table::
   :header-rows: 1

   * - vc_a_0 from c_a_0, ngspice at tt
     - rising
     - falling
   * - three carry-ins switching, three voter inputs together
     - 2.58 ns
     - 1.88 ns
   * - CI[0] alone switching, one voter input
     - 3.10 ns
     - 2.98 ns

A falling voter is over a third faster with its inputs together, which
over four voters accounts for most of the 4.81 ns. A rising one gains a
sixth. OpenSTA cannot see inputs that switch together, and its fall of the
carry path is pessimistic for the voted datapath by that much (review row
45).

.. list-table::
   :header-rows: 1

   * - output, latest arrival from any input
     - rising
     - falling
   * - S[0]
     - 9.93 ns
     - 10.65 ns
   * - S[1]
     - 12.43 ns
     - 13.49 ns
   * - S[2]
     - 18.92 ns
     - 19.83 ns
   * - S[3]
     - 24.40 ns
     - 25.46 ns
   * - CO
     - 21.88 ns
     - 25.23 ns
   * - ERR
     - 34.07 ns
     - 34.67 ns

These are the rest of the same ``make sta`` run. ERR arrives last,
after a ripple through one chain's four carries and six levels of its
logic, well inside the bench's 120 ns window at tt.

tests/sta.test checks the runs. sta-low-library-by-hand interpolates the
low-domain tables of vc_a_3_voter's A to X arc by hand at the transition
and effective load that the datapath run used and finds OpenSTA's delays
(2.5660 ns rising, 3.2176 ns falling), 6.5 and 6.4 times the 1.8 V
tables at the same point. sta-stitch-one-run reads the low-domain library
with lsup_1's and isolo_1's 1.8 V groups alone in a single run and finds
CO within 0.5 ps of the two runs, so the start at lsup_1's input carries the
arrival and the transition over exactly. sta-one-run-last-library keeps
row 46's failing case.

The block bench: adder4_fault
----------------------------

The routed block is also a ``[[cell]]`` of signoff/kilmaj.toml with
``row = false``: its GDS, the CLASS BLOCK LEF and the schematic that
``make block`` writes, and its Verilog (the cells' models followed by the
netlist). kilmaj::block_schematic has Yosys read block/adder4_tmr.v with
the power pins and write it plain; kilmaj::verilog_spice (tcl/block.tcl)
then writes one subcircuit call an instance, the nets in the order of the
cell's ``.subckt`` in cdl/. It fails on a cell without a schematic, a pin
left out, a constant and any statement that is not a declaration or an
instance. ``signoff`` extracts the block against that schematic, so the
inner nets keep their names (c_b_1, vc_a_2), and runs the logic check on
it at every corner: the bench's seven fault-free vectors, its SLEEP_B
window (0xF + 0xF, every carry-in at 1, SLEEP_B low), then brief_a's
inputs, which raise ERR, and 0 + 0, which lowers it again, because the
check asks every output to show both levels; 3 us each, with A, B and CI
at VDDL.

adder4_fault (tcl/adder4.tcl, ``[[bench]]`` of signoff/kilmaj.toml) runs
one transient on the extracted block at each corner, VDDL from the
corner's vddl and VPWR at its supply, 5 fF on each output. Each window
applies a vector, holds it for the corner's settle time and samples S, CO
(read against VPWR, after lsup_1 and isolo_1) and each chain's carry-in at
bits 1 to 3 (vc_K_0 to vc_K_2, read against VDDL) at 98% of the window. A
sample is a 1 within 10% of its rail and a 0 within 10% of VGND. A chain
output is forced through a switch (10 ohm on, 1 Tohm off) to VDDL or VGND.
The bench prints ``sum_ok = 1`` only when every S and CO sample is right in
every window and ``carries_ok = 1`` only when every carry sample equals the
true carry. It samples ERR against VPWR in every window and prints
``err_ok = 1`` only when ERR is 0 where the three chains agree at every
bit, 1 where a chain is held or forced wrong (the brief's, the paper's and
the forcing windows), and 0 while SLEEP_B is low. Whether the chains agree
comes from a model of the block's chains (bit 0 from each chain's own
carry-in, later bits from the voted carry, forced nets at their forced
value), not from a table written by hand. A net that it samples or forces and cannot find in the
netlist fails the run before ngspice starts (ngspice would make a new,
floating node of it).

The transient runs with gear at reltol 1e-3, ngspice's default and the
logic check's own. The decks that signoff wrote for the bench in the 2-core
CI run of commit a7a882e (at reltol 1e-4) were run again at 1e-3 by
``ngspice -b``, each pinned to one core: every one of the 270 samples
agreed within 20 nV at tt, 9.3 nV at ss and 1.3 nV at ss_n40C_1v60,
against the 10% of a rail that decides a sample, and the runs took 91, 93
and 145 s against 153, 157 and 275 s at 1e-4.

.. list-table::
   :header-rows: 1

   * - window
     - vector (A + B, carry-ins a b c)
     - checks
   * - zero, zero_again
     - 0 + 0, 000
     - all 0; every carry 0 before a ripple
   * - brief_a, brief_b, brief_c
     - 0xF + 0, one chain's carry-in 0 (011, 101, 110)
     - the brief's case: S 0, CO 1, every carry 1, one chain outvoted at
       bit 0
   * - force_0, force_1, force_2
     - 5 + 2, 0xA + 1, 4 + 2, 000
     - window k forces chain (i + k) mod 3's COUT and SUM at bit i to the
       opposite of their true values; every chain at every bit once, one
       wrong input per voter
   * - paper_a, paper_b, paper_c
     - 0xF + 0, 111
     - the paper's case (The Vanishing Majority Gate, Section 4, Table 1):
       one chain's COUT held at 0 at every bit while the carry ripples
   * - sleep
     - 0xF + 0xF, 111, SLEEP_B low, chain a's bit 0 sum held at 0
     - every output held at 0, while S = 1111, CO = 1 and ERR = 1 behind
       the clamps, so a missing clamp reads 1
   * - vector_9_4, vector_1_1, vector_4_4, vector_2_2, vector_8_8,
       vector_6_3
     - 9 + 4, 1 + 1, 4 + 4 + 1, 2 + 2, 8 + 8, 6 + 3 + 1
     - A = B = 1 at single bits, carries of 0 and carries into each bit;
       with the others, each of A, B, the three carry-ins, S, CO and the
       carries into bits 1 to 3 has its own pattern across the 18 windows
       (adder4-windows-patterns)

The windows run in the order zero, brief_a, force_0, brief_b, force_1,
brief_c, force_2, paper_a, vector_9_4, paper_b, zero_again, paper_c, sleep
and the remaining vectors. Every ripple of 0xF + 1 follows a window whose
true carries are all 0, so the carry runs through all four bits
(adder4-windows-ripple); the sleep window's carries are all 1, so it comes
after the last paper window.

.. list-table::
   :header-rows: 1

   * - corner
     - VDDL
     - CO ripple, rising / falling
     - carry into bit 3, rising / falling
     - settle time a window
   * - tt
     - 0.9 V
     - 22.13 / 20.31 ns
     - 15.77 / 14.17 ns
     - 120 ns
   * - ss
     - 0.81 V
     - 40.45 / 33.95 ns
     - 29.23 / 23.02 ns
     - 220 ns
   * - ss_n40C_1v60
     - 0.81 V
     - 1313 / 718 ns
     - 938 / 528 ns
     - 7 us

The ripple delays are from ``make adder4-ripple`` (kilmaj::adder4_ripple)
on the block with ERR, extracted from the layout that ``make block``
routed on the change that grew lsup_1 to 17 sites (268 s with the
extraction, pinned to one core): A = 0xF, B = 0 and all three carry-ins
rise from all 0, and the carry-ins fall a window later; each delay runs
from the input edge's midpoint to CO at half VPWR (through
lsup_1 and isolo_1) and to vc_a_2 at half VDDL. Each settle time is five
times the corner's slowest ripple or more. Before ERR the ripple took
17.5 / 17.8 ns at tt and 995 / 685 ns at ss_n40C_1v60 (commit 216274e),
and the windows were 100 ns, 200 ns and 5 us; ERR's gates load every
chain's carry and sum and the floorplan grew, so the carry slowed by a
quarter, and the windows were lengthened to keep that margin (the bench
gave sum_ok, carries_ok and err_ok 1 at all three corners with them,
``signoff sim signoff/kilmaj.toml adder4_fault`` pinned to two cores: 82 s
at tt, 90 s at ss and 186 s at ss_n40C_1v60). The stand-in of the kit's cells
in the plan took 5.3 us and 9.3 us at the cold corner; this block is about
ten times faster. ERR settles within its windows as well: its slowest edge
from a window's start, through its logic, inv_2, lsup_1 and isolo_1, took
19.6 ns at tt, 30 ns at ss and 0.97 us at ss_n40C_1v60 on the block of
commit d5fa1a8 (a transient run by hand, not committed), so every settle
time is five times that or more, and the logic check's 3 us three times.

.. list-table::
   :header-rows: 1

   * - run
     - result
   * - ``signoff run signoff/kilmaj.toml`` in the 2-core CI run of commit
       5dff0c9, with ERR
     - spec: adder4_voted_sum, adder4_voted_carries and adder4_error_flag
       (err_ok) 1 at tt, ss and ss_n40C_1v60; the block's lvs (1228
       devices, 21 ports), pex (929.5 fF of wiring), logic (85 of 85
       items with the cells, the block's ten vectors at each corner) and
       faults (14 of 14, adder4_err_blind_bit among them) pass; SIGNOFF
       PASS
   * - ``signoff run signoff/kilmaj.toml --only drc,lvs,pex,lef,original,logic,spec``
       (before the bit-by-bit levels, without ERR)
     - spec: adder4_voted_sum and adder4_voted_carries 1 at tt, ss and
       ss_n40C_1v60; the block's drc, lvs (708 devices, 20 ports), pex
       (539.4 fF of wiring), lef and original pass
   * - ``signoff run signoff/kilmaj.toml --only lvs,logic``
     - logic: 52 of 52 items, the block's S[0] to S[3] and CO agreeing in
       all 8 steps at each corner
   * - ``[[fault]]`` adder4_own_carry (vc_b_1's voter wired maj(c_b, c_b,
       c_a), ``build = "make block"``)
     - caught by spec:adder4_voted_carries: carries_ok 0 at tt, ss and
       ss_n40C_1v60, sums still right (``signoff run signoff/kilmaj.toml
       --only faults`` pinned to two cores, 870 s for all eleven faults, on
       the code of commit e15878b)
   * - ``[[fault]]`` adder4_own_carry_prove (the same patch, ``make
       prove``)
     - caught: 2 of 49 proofs fail, c_b_1 stuck at 0 and at 1

The decode is checked once against a second simulation
(adder4-second-simulation in tests/adder4.test): the zero and brief_a
windows at tt on the block's schematic (the cells' devices, no wiring)
and on the extracted block give the same verdict, and each of the 14
samples of brief_a agrees within a tenth of its rail.

.. figure:: img/adder4_tmr.png

   adder4_tmr as routed, from build/block/adder4_tmr.gds, rendered by
   KLayout in the kit's layer colours (``klayout -b -r
   doc/img/block_png.py``, on the change that grew lsup_1 to 17 sites).
   The VPWR rows are at the top, with buf_2 at the left end of the clamps'
   row.
