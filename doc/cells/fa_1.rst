fa_1
====

fa_1 is the adder of each chain: COUT = A&B | A&CIN | B&CIN from a
mirrored carry and an output inverter, and SUM = A^B^CIN from two
transmission-gate multiplexers and an output inverter, the full adder of
The Vanishing Majority Gate, Section 4. It is 26 sites wide (12.48 um by
3.33 um, 41.56 um2) and holds 36 transistors.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - layer
     - tracks reached (x, y in um)
   * - A
     - input
     - li1, met1
     - 2.64 at y = 1.295 on li1; its met1 track at y = 1.0 um runs from
       x = 1.40 to 4.98 um
   * - B
     - input
     - li1, met1
     - 3.12 at y = 1.665 on li1; its met1 track at y = 1.74 um runs from
       x = 0.97 to 4.55 um
   * - CIN
     - input
     - li1, met1
     - 8.88 at y = 1.665 on li1; met1 at y = 0.575 um from x = 3.58 to
       9.27 um and at y = 2.11 um from x = 2.08 to 3.87 um
   * - COUT
     - output
     - li1
     - 0.24 at y = 0.555 to 2.405, six tracks
   * - SUM
     - output
     - li1
     - 12.24 at y = 0.555 to 2.405, six tracks
   * - VPWR, VGND
     - supply
     - met1 and li1 rails
     -
   * - VPB, VNB
     - body
     - nwell, substrate
     -

The li1 crossings are counted by ``kilmaj::pin_access`` on
``lef/fa_1.lef``. Magic writes every met1 track of an input net into that
pin's LEF port, so the router may also land on A, B and CIN anywhere along
their tracks.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - stage
     - devices
     - nets
   * - carry
     - min3_1's mirrored networks on node m, then an inverter to COUT
     - m, nx, nm, pz, pm
   * - input inverters
     - A to ab to abb, B to bb to bbb, CIN to cb to cbb
     - ab, abb, bb, bbb, cb, cbb
   * - first pass gates
     - x = B ? ab : abb, that is A^B, switched by bb and bbb
     - x
   * - second pass gates
     - sn = x ? cbb : cb, that is !SUM, switched by x and xb = !x
     - xb, sn
   * - output
     - an inverter from sn to SUM
     -

The pins drive only gates: the carry's and one inverter each. Every pass
gate is switched and fed from inside the cell, so no input sees the
diffusion of a pass gate and none of the sum path's control pairs has to
be wired in from a pin. The sum path is off the carry chain, as in the
paper, where the XOR-3 is "very low power and somewhat slow, but it is not
in the critical path".

Layout
------

Three strips share the rails, from left to right:

- The carry, COUT m S B nm A m CIN nx A S B nx, with COUT at the left edge.
- A^B: bb B S A ab TG x TG abb ab S bb bbb.
- The sum: xb x S CIN cb TG sn TG cbb cb S sn SUM, with SUM at the right edge.

Each diffusion node that joins its nfet and pfet runs on one li1 column
from contact to contact, 0.17 um (the li1 spacing) from the li1 of the gate
on either side, so these nodes are 0.53 um wide instead of 0.28 um.
Each gate has a li1 stub over its poly, with its poly contact in it. All
wiring between stages runs on six met1 tracks at y = 0.575, 1.0, 1.37,
1.74, 2.11 and 2.58 um, each dropping an mcon onto the li1 column or stub
that it serves. The two tracks at the contact rows serve only diffusion
columns and the stubs that reach them. The carry's inner nodes nx and pz
are strapped on those two tracks, and CIN climbs from its carry track to
the bottom track on a li1 column of its own in the gap after the carry.

In each pair of pass gates the two gates cross their controls (the nfet of
one and the pfet of the other take the same net). One of the two nets is
a poly Z: the lower half of one gate, a bar at y = 1.45 to 1.60 um, and
the upper half of the other (bbb in the first pair, x in the second). The
other net contacts each half on its own.

Each output inverter shares a VGND and a VPWR contact with the gate
beside it. Their 0.65 um and 1.0 um diffusion keeps its full
width for 0.25 um past the gate and then narrows to the 0.42 um and
0.64 um of the strip, 0.08 um short of the next poly.

Sizing
------

.. list-table::
   :header-rows: 1

   * - devices
     - nfet (um)
     - pfet (um)
     - reason
   * - carry, 10 devices
     - 0.42
     - 0.64
     - maj3_1's minority stage, the knee of its sweep
   * - input inverters, pass gates, restoring inverter
     - 0.42
     - 0.64
     - see below
   * - output inverters
     - 0.65
     - 1.0
     - a drive of 1, as the kit's fa_1

The pass gates were swept on the schematic, ``tclsh study/fa_1_sizing.tcl``
(tt, 53.1 ps input, 3.39 fF on both outputs, all eight pass devices at
each width):

.. list-table::
   :header-rows: 1

   * - pass gates n/p (um)
     - SUM from CIN, rise / fall (ps)
     - SUM from A, rise / fall (ps)
     - energy of one A cycle (fJ)
   * - 0.42 / 0.42
     - 105.8 / 138.9
     - 198.7 / 199.9
     - 47.89
   * - 0.42 / 0.64
     - 108.2 / 136.2
     - 202.3 / 197.4
     - 50.93
   * - 0.42 / 0.84
     - 110.5 / 136.1
     - 208.4 / 198.0
     - 53.62
   * - 0.65 / 1.0
     - 111.7 / 140.2
     - 212.7 / 205.2
     - 59.66

A wider pass gate does not make SUM faster, because each one is driven by a
minimum inverter that its own diffusion loads. 0.42/0.64 um keeps one pfet
width along each strip. 0.42 um pass pfets would save 6% of that energy at
the same delay. They would need their diffusion stepped down inside each
0.53 um node, below the p contact that every node column carries, and
are not drawn in this revision. COUT from CIN is 94.3 ps rising and
130.4 ps falling on the schematic at 0.42/0.64 um.

Timing
------

Every figure below is read from the committed Liberty of commit c1df76c,
written by ``make lib`` on the netlist from ``signoff extract``. The point
is a 53.1 ps input transition and a 3.39 fF load.

.. list-table::
   :header-rows: 1

   * - corner
     - A, B, CIN to COUT, rise / fall (ps)
     - A, B, CIN to SUM, rise / fall (ps)
     - capacitance A, B, CIN (fF)
     - max_capacitance COUT, SUM (fF)
   * - tt (1.8 V, 25 C)
     - 141.4 / 202.0, 140.5 / 204.5, 130.3 / 177.5
     - 339.3 / 377.5, 375.3 / 416.9, 206.0 / 207.3
     - 6.14, 6.24, 5.89
     - 155.7, 155.7
   * - ss (1.6 V, 100 C)
     - 230.0 / 290.0, 229.1 / 293.9, 208.5 / 255.8
     - 535.3 / 596.1, 583.1 / 645.6, 315.4 / 324.0
     - 6.05, 6.15, 5.83
     - 141.8, 141.6
   * - ss_n40C_1v60 (1.6 V, -40 C)
     - 209.6 / 365.8, 211.7 / 370.8, 195.8 / 320.0
     - 630.4 / 717.7, 697.7 / 784.7, 345.6 / 367.1
     - 5.81, 5.88, 5.68
     - 113.3, 113.0

COUT is 4 ps to 10 ps slower than maj3_1's X at tt. The carry and its
inverter are the same devices, and the difference is the wiring of m and
COUT in the wider cell. SUM from A and B passes through two inverters
and both pass gates; SUM from CIN passes through two inverters and the
second pass gate only. The SUM arcs are non-unate, each table being the
slowest of its four side states. CIN carries 2.12 um of gate, like A and B
less the carry's second gate, and its met1 run from the carry to the sum
strip (7.5 um in all) brings it to 5.89 fF against the kit's 4.52 fF.

The slowest arc at every corner of both configurations, at index point 2,2
of that corner's own table (3.39 fF, and the input transition named), read
from the Liberty of commit c1df76c by ``tclsh study/corner_delays.tcl
fa_1``. The low corners' transition index is not the kit's, so their
point has a slower input.

.. list-table::
   :header-rows: 1

   * - corner
     - input transition
     - slowest delay
     - arc
   * - tt (1.8 V, 25 C)
     - 0.053 ns
     - 416.9 ps
     - B to SUM fall
   * - ss (1.6 V, 100 C)
     - 0.053 ns
     - 645.6 ps
     - B to SUM fall
   * - ss_n40C_1v60 (1.6 V, -40 C)
     - 0.053 ns
     - 784.7 ps
     - B to SUM fall
   * - tt_025C_0v90 (0.9 V, 25 C)
     - 1.17 ns
     - 6.19 ns
     - B to SUM fall
   * - ss_n40C_0v81 (0.81 V, -40 C)
     - 21.5 ns
     - 312.5 ns
     - B to SUM fall

SUM from B stays the slowest arc at every corner.

Against the kit
---------------

``make compare`` on commit 028bd33 wrote doc/compare.rst. Each figure is a
geometric mean over the three inputs, both edges and two points of the
kit's grid, for each output. M is our fa_1, K the kit's Liberty, C our
characterisation of the kit's fa_1 layout.

.. list-table::
   :header-rows: 1

   * - output
     - corner
     - area M/K
     - delay M/K
     - delay M/C
     - energy M/K
     - energy M/C
   * - COUT
     - tt
     - 2.08
     - 0.69
     - 0.64
     - 2.17
     - 1.82
   * - SUM
     - tt
     - 2.08
     - 0.68
     - 0.62
     - 2.95
     - 1.65
   * - COUT
     - ss
     - 2.08
     - 0.54
     - 0.60
     - 2.24
     - 1.86
   * - SUM
     - ss
     - 2.08
     - 0.51
     - 0.58
     - 3.02
     - 1.67

fa_1 is faster than the kit's fa_1 and takes about twice its area and
energy. The kit's cell is a 28-transistor mirror adder whose inner pfets are
0.42 um and whose sum stage takes the carry's inner node, so it is small
and frugal but slow to fall. Ours spends seven inner inverters on buffering
the pins and driving the pass gates, and its row is 3.33 um against the
kit's 2.72 um.
Energy is like for like only in M/C, as doc/compare.rst explains.
