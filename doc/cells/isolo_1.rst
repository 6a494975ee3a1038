isolo_1
=======

isolo_1 is the AND-type isolation clamp at the boundary of the datapath,
X = A & SLEEP_B. While SLEEP_B is high, X follows A; while it is low, X is
held at 0 in the 1.8 V domain, whatever A does. It sits after lsup_1 on
every output of the block, and its Liberty marks it as an isolation cell
(``is_isolation_cell``, with ``isolation_cell_enable_pin`` on SLEEP_B and
``isolation_cell_data_pin`` on A), so that a resizer leaves it in place.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - layer
     - tracks reached (x, y in um)
   * - A
     - input, data
     - li1
     - 0.24 at y = 1.665 and 2.035
   * - SLEEP_B
     - input, enable (low clamps)
     - li1
     - 1.20 at y = 1.665 and 2.035
   * - X
     - output
     - li1
     - 2.16 at y = 0.555 to 2.405, six crossings
   * - VPWR, VGND
     - supply
     - met1 and li1 rails
     -
   * - VPB, VNB
     - body
     - nwell, substrate
     -

Circuit
-------

A NAND2 drives an inverter. In the NAND's pull-down, A is the nfet next to
the NAND output and SLEEP_B the nfet next to VGND; the pull-up has one pfet
for each input in parallel. The two inputs are therefore not alike. When
SLEEP_B falls with A high, the NAND output rises through SLEEP_B's pfet and
also charges the node between the two nfets through A's nfet, so X falls
later from SLEEP_B than from A (132.7 ps against 119.8 ps at tt, below).

.. list-table::
   :header-rows: 1

   * - device
     - gate
     - between
     - W (um)
   * - XN1
     - A
     - NAND output, inner node
     - 0.42
   * - XN2
     - SLEEP_B
     - inner node, VGND
     - 0.42
   * - XP1, XP2
     - A, SLEEP_B
     - NAND output, VPWR
     - 0.42
   * - XN3, XP3
     - NAND output
     - X, VGND or VPWR
     - 0.65, 1.0

Sizing
------

The NAND drives only the inverter's two gates (about 2.3 fF), so its four
devices are at the 0.42 um floor that the combined models bin. The output
inverter has the widths of the kit's inv_1 (0.65 um and 1.0 um), the drive
of a _1 cell. Wider NAND devices would add to the load on A and SLEEP_B,
which lsup_1 and the SLEEP_B net of the block drive. All devices are at
L = 0.15 um.

Timing
------

Every figure below is read from the committed Liberty, written by
``make lib`` on the netlist from ``signoff extract``; the delays by
``tclsh study/corner_delays.tcl isolo_1``. The point is a 53.1 ps input
transition and a 3.39 fF load.

.. list-table::
   :header-rows: 1

   * - corner
     - A to X rise / fall (ps)
     - SLEEP_B to X rise / fall (ps)
     - capacitance A, SLEEP_B (fF)
     - max_capacitance (fF)
   * - tt (1.8 V, 25 C)
     - 104.9 / 119.8
     - 108.8 / 132.7
     - 1.71, 1.75
     - 155.7
   * - ss (1.6 V, 100 C)
     - 161.4 / 171.2
     - 171.5 / 188.6
     - 1.67, 1.71
     - 142.2
   * - ss_n40C_1v60 (1.6 V, -40 C)
     - 160.2 / 195.5
     - 167.7 / 216.5
     - 1.61, 1.64
     - 113.6

X falling as SLEEP_B falls, when the clamp engages, is the slowest arc at
every corner. The clamp holds X low with SLEEP_B low and A
high at 0.52 nW of leakage at tt, and passes a high A at 0.06 nW.

The cell is 5 sites wide, 2.40 um by 3.33 um (7.99 um2).

Against the kit
---------------

doc/compare.rst (``make compare`` on the change that added the cell) sets
isolo_1 beside sky130_fd_sc_hd__lpflow_isobufsrc_1, at equal function: the
kit's SLEEP clamps X while high, so its SLEEP fall stands beside our
SLEEP_B rise. At tt, 53.1 ps and 2.74 fF:

.. list-table::
   :header-rows: 1

   * - figure
     - isolo_1 (M)
     - kit Liberty (K)
     - M/K
   * - area (um2)
     - 7.99
     - 6.26
     - 1.28
   * - A to X rise / fall (ps)
     - 100.8 / 116.4
     - 120.6 / 128.0
     - 0.84 / 0.91
   * - SLEEP_B (SLEEP) to X rise, release (ps)
     - 104.6
     - 105.3
     - 0.99
   * - SLEEP_B (SLEEP) to X fall, clamp (ps)
     - 129.2
     - 42.2
     - 3.06

The kit's clamp pulls X down with an nfet on its output, driven by SLEEP
directly, while ours clamps through the NAND and the inverter, so the kit
engages three times sooner at this point (1.15 times at 630 ps and
24.2 fF at ss). The kit's pfets are high-threshold devices, which the
template does not offer, so its leakage is far lower at tt (2.2 pW
against 398 pW, mean of states) and our energy is about twice its own.
The area ratio checks by hand: 5 sites of 0.48 um by 3.33 um is 7.992 um2,
and the kit's 2.30 um by 2.72 um is 6.256 um2 (``compare-area-sites-isolo_1``
in tests/compare.test).

Layout notes
------------

- One diffusion strip on each side holds, from the left, the NAND output
  (nfets) or VPWR (pfets), A's gate, the inner node or the NAND output,
  SLEEP_B's gate, VGND or VPWR, and the inverter's gate and X. The NAND
  devices are 0.42 um and the inverter's 0.65 um and 1.0 um, so the strips
  widen at the inverter, 0.15 um from SLEEP_B's gate.
- The NAND output runs on li1 from its nfet contact over to its pfet
  contact and across to the inverter's poly contact, which sits 0.24 um
  above the inverter's nfet diffusion (licon.14 asks 0.19 um).
- A and SLEEP_B each cover two crossings of an li1 and a met1 track, X
  covers six on the track at x = 2.16 um. The cell is five sites wide
  rather than four because SLEEP_B's poly contact must stay 0.19 um from
  the inverter's nfet diffusion and 0.235 um from its pfet diffusion
  (licon.14, licon.9 with psdm.5a), which a fourth site could not give.

Planted faults
--------------

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - must fail
     - result
   * - isolo_1_swap_layout
     - A and SLEEP_B labels exchanged in mag/isolo_1.mag
     - lvs
     - caught: the layout's nfets are wired differently from XN1 and XN2
   * - isolo_1_swap_both_views
     - the same in the layout, and A and SLEEP_B exchanged in the
       schematic, with the Liberty kept
     - arcs
     - caught: A to X fall at 282.3 ps and 0.5 fF, 187.9 ps in the table
       against 206 ps from ngspice (-8.8%, 10.3 ps allowed)

Both are from ``signoff run signoff/kilmaj.toml --only faults`` on the
change that added the cell.
