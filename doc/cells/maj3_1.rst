maj3_1
======

maj3_1 is the voter of the datapath, X = A&B | A&C | B&C: a minority stage
as in min3_1 followed by an inverter. It is 8 sites wide (3.84 um by
3.33 um, 12.79 um2).

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - layer
     - tracks reached (x, y in um)
   * - A
     - input
     - li1
     - 0.72, 1.20 and 1.68 at y = 1.665
   * - B
     - input
     - li1
     - 0.72 and 1.20 at y = 2.035
   * - C
     - input
     - li1
     - 2.64 at y = 1.295 and 1.665
   * - X
     - output
     - li1
     - 3.60 at y = 0.555 to 2.405, six tracks
   * - VPWR, VGND
     - supply
     - met1 and li1 rails
     -
   * - VPB, VNB
     - body
     - nwell, substrate
     -

The tracks are the crossings of li1 and met1 tracks that hold a whole mcon
inside the pin, counted by ``kilmaj::pin_access`` on ``lef/maj3_1.lef``.

Circuit
-------

The minority stage has min3_1's networks and gate order (A, B, B, A, C) on
node m; the inverter drives X from m. Its pull-down strip is 0.42 um wide,
too narrow for two li1 rows, so the inner node nx is strapped over the
strip from its first contact to the nm region and under it from there to
its last contact, away from the VGND contacts on one side and the m contact
on the other. The pull-up strip, 0.64 um, holds two rows as in min3_1.
The A and B gates are contacted between the strips, with C to their right,
and m runs on li1 above C's pin to the inverter's gate.

Sizing
------

.. list-table::
   :header-rows: 1

   * - devices
     - nfet (um)
     - pfet (um)
     - reason
   * - minority stage, 10 devices
     - 0.42
     - 0.64
     - it drives only the inverter's gate, so its width buys little
       speed and costs input capacitance on the voted carries
   * - output inverter
     - 0.65
     - 1.0
     - a drive of 1, as the kit's maj3_1 and inv_1

The widths come from a sweep of the stage on the schematic,
``tclsh study/maj3_1_sizing.tcl`` (tt, A to X, 53.1 ps input, 3.39 fF
load). The fall from A took 159.6 ps at 0.42/0.42 um, 128.2 ps at
0.42/0.64 um, 114.2 ps at 0.42/0.84 um and 111.3 ps at 0.65/1.0 um, for an
input charge on A of 3.77, 4.71, 5.55 and 7.36 fC. 0.42/0.64 um is the
knee: the next two steps cost 18% and 56% more charge for 11% and 13% less
delay. Each voted carry
feeds three voters, so input capacitance counts three times on the
carry path. The pfets are the kit's core devices (sky130_fd_pr__pfet_01v8),
as the template allows; the kit's maj3_1 uses hvt pfets, which leak less.

Timing
------

Every figure below is read from the committed Liberty of commit c1df76c,
written by ``make lib`` (``kilmaj::char maj3_1`` at each corner on the netlist from
``signoff extract``). Each arc is characterised for its own input and is the
slowest of its side states; every one is simulated again by ``signoff run``'s
arcs check. The point is a 53.1 ps input transition and a 3.39 fF load.

.. list-table::
   :header-rows: 1

   * - corner
     - A rise / fall (ps)
     - B rise / fall (ps)
     - C rise / fall (ps)
     - capacitance A, B, C (fF)
     - max_capacitance (fF)
   * - tt (1.8 V, 25 C)
     - 134.9 / 192.6
     - 132.7 / 192.5
     - 125.9 / 170.5
     - 3.68, 3.32, 1.96
     - 155.7
   * - ss (1.6 V, 100 C)
     - 218.7 / 275.4
     - 215.2 / 274.7
     - 200.8 / 245.4
     - 3.62, 3.26, 1.92
     - 142.0
   * - ss_n40C_1v60 (1.6 V, -40 C)
     - 199.0 / 346.3
     - 198.8 / 345.4
     - 188.8 / 307.0
     - 3.43, 3.06, 1.84
     - 113.4

X falls when m rises through two pfets in series, so the fall is the slower
edge, and slowest cold. C has half the gate load of A and B (one nfet and
one pfet against two of each) and is the fastest input. A and B differ by
their position in the stacks and their wiring.

At ss_n40C_1v60 the fall from A at the lightest load takes longer than the
characteriser's first hold (0.25 ns). The characteriser now reads the output
level at the end of each window before it measures, and doubles the hold
until the edge has settled (test char-slow-edge-held).

The slowest arc at every corner of both configurations, at index point 2,2
of that corner's own table (3.39 fF, and the input transition named), read
from the Liberty of commit c1df76c by ``tclsh study/corner_delays.tcl
maj3_1``. The low corners' transition index is not the kit's, so their
point has a slower input.

.. list-table::
   :header-rows: 1

   * - corner
     - input transition
     - slowest delay
     - arc
   * - tt (1.8 V, 25 C)
     - 0.053 ns
     - 192.6 ps
     - A to X fall
   * - ss (1.6 V, 100 C)
     - 0.053 ns
     - 275.4 ps
     - A to X fall
   * - ss_n40C_1v60 (1.6 V, -40 C)
     - 0.053 ns
     - 346.3 ps
     - A to X fall
   * - tt_025C_0v90 (0.9 V, 25 C)
     - 1.17 ns
     - 2.74 ns
     - B to X fall
   * - ss_n40C_0v81 (0.81 V, -40 C)
     - 21.5 ns
     - 116.4 ns
     - B to X fall

The fall, which follows the rise of the min3 stage, is the slowest edge
at every corner.

Against the kit
---------------

``make compare`` writes doc/compare.rst. In the run committed with it, maj3_1
is 1.28 times the kit's maj3_1 in area (a 3.33 um row against 2.72 um),
0.71 times its delay at tt and 0.56 times at ss (geometric mean over the
three inputs, both edges and two points of the kit's grid), with 0.99 times
its energy. Its leakage is far higher than the kit's figure, since our pfets
are not hvt.
