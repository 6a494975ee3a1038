min3_1
======

min3_1 is the minority gate of the mirrored adder, Y = !(A&B | A&C | B&C),
as in The Vanishing Majority Gate (Section 3, Fig. 5, left). It is the
first stage of maj3_1 and the carry stage of fa_1.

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
     - 1.20 at y = 1.295
   * - C
     - input
     - li1
     - 2.64 at y = 1.295
   * - Y
     - output
     - li1
     - 2.16 at y = 1.295, 1.665 and 2.035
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

The pull-down holds A and B in parallel from VGND to an inner node, C from
that node to Y, and A and B in series from Y to VGND. The pull-up is the
same network from VPWR. Each side is one diffusion strip with the gate
order A, B, B, A, C, so the two B gates share a VGND (or VPWR) contact and
are joined by a poly bar between the strips. The two A gates are joined on
li1 over that bar, and the inner nodes are strapped on li1 over the
diffusion, away from the Y contact.

Sizing
------

Every nfet is 0.65 um and every pfet 1.0 um wide, at L = 0.15 um. These are
the widths of the kit's inv_1. Both networks are two devices deep, so the
cell drives about half as hard as an inverter of that size, which suits its
use as an internal stage in maj3_1 and fa_1. The pfets cannot be wider on a
3.33 um row without losing the band between the strips that holds the four
poly contacts and the Y connection, so the rise is the slower edge. With a
40 ps input and 5 fF on Y at tt, 1.8 V and 25 C, the A to Y delay is
118.6 ps rising and 77.0 ps falling (tests/cases/min3_1_low_supply.sp on
the netlist from ``signoff extract``).

The cell is 6 sites wide, 2.88 um by 3.33 um (9.59 um2).

Layout notes
------------

- The implants are drawn as mask hints over the whole cell, nsdm below
  y = 1.57 um and psdm above, so that they merge with any neighbour.
- The nwell spans the cell width exactly. The outer pdiff is 0.135 um from
  the side, so the cell alone also reports diff/tap.8 besides nwell.4, LU.2
  and LU.3. In a row the neighbour's nwell covers it, and tap_1, which ends
  every row, carries its nwell 0.19 um past both sides.
- Magic warns "Mask-hint property number of values is not divisible by
  four" when it loads the cell, although each hint holds four values. The
  GDS it writes carries the implants as drawn.
