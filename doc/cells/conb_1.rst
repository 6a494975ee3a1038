conb_1
======

conb_1 gives the constants that a synthesised netlist ties its spare
inputs to: HI = 1 and LO = 0. HI is pulled to VPWR by a pfet whose gate is
LO, and LO to VGND by an nfet whose gate is HI (both 0.42 um, L = 0.15 um),
so no gate meets a rail and each output holds the other's device on. It
is 2 sites wide (0.96 um by 3.33 um, 3.20 um2) and belongs to both
configurations.

In the block, Yosys's hilomap gives the tied inputs of ERR's mapped gates
(min3_1 and maj3_1 standing for NAND2, NOR2, AND2 and OR2) a conb_1
output, one conb_1 for the domain with ``-singleton``.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - layer
     - tracks reached (x, y in um)
   * - HI
     - output
     - li1
     - 0.24 at y = 1.295, 1.665, 2.035 and 2.405
   * - LO
     - output
     - li1
     - 0.72 at y = 0.555, 0.925, 1.295 and 1.665
   * - VPWR, VGND
     - supply
     - met1 and li1 rails
     -
   * - VPB, VNB
     - body
     - nwell, substrate
     -

A track is reached where a whole mcon, centred on the crossing, lies in
the pin's li1, counted by ``kilmaj::pin_access`` on lef/conb_1.lef over
the union of each pin's rectangles (4 for HI and 4 for LO).

Layout
------

Both devices lie in one poly column (x = 0.40 um to 0.55 um), cut between
the strips into two gates. The nfet's gate, HI, leaves the column to the
left below the cut and is contacted at y = 1.00 um to 1.17 um; the pfet's
gate, LO, leaves it to the right above the cut and is contacted at
y = 1.65 um to 1.82 um. Each poly contact stays 0.235 um from its side of
the cell, so that its npc keeps half of npc.2's 0.27 um from a
neighbour's.

HI's li1 strip runs up the left column from the nfet's gate contact to
the pfet's drain contact, and LO's up the right column from the nfet's
drain contact to the pfet's gate contact. The sources are contacted to
the rails on the other sides: the nfet's on the left to VGND, the pfet's
on the right to VPWR. One diffusion column with a contact on each side
fits in 2 sites. The nwell, implants and side keep-out follow the
template, so the cell abuts every other row cell.

Liberty
-------

conb_1 has no inputs, so the characteriser gives it no arcs, no tables
and no internal power. Its Liberty (lib/kilmaj__tt/conb_1.lib, written by
``taskset -c 2,3 tclsh tcl/kilmaj.tcl char_pool`` at all five corners,
commit 55d93ab) reads::

    cell ("conb_1") {
        area : 3.1968;
        leakage_power () {
            value : 0;
        }
        cell_leakage_power : 0;
        ...
        pin ("HI") {
            direction : "output";
            function : "1";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.0762189;
            max_transition : 1.5;
        }
        pin ("LO") {
            direction : "output";
            function : "0";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.15565;
            max_transition : 1.06361;
        }
    }

The leakage has one state and no ``when``. It is 0 at every corner. In
its only state every junction and channel of conb_1 sits at zero bias,
and ngspice's operating point gives some 1e-17 W of either sign
(3.75e-17 W from VPWR at tt, -2.81e-18 W at ss_n40C_0v81), which the
characteriser writes as 0 because it lies under 1 fW.

The output limits are measured. Each output is held at the other rail
through a switch, released, and its way back into each load of the index
is read as an output edge, 20% to 80%. max_capacitance is the load at
which that transition reaches the index's last entry (1.5 ns at the
1.8 V corners, 40 ns and 2.5 us at the low corners), which is the rule
of every other output in the library, and max_transition is then that
entry. HI, behind the pfet, is the weaker of the two:

.. list-table::
   :header-rows: 1

   * - corner
     - HI max_capacitance (fF) / max_transition (ns)
     - LO max_capacitance (fF) / max_transition (ns)
   * - tt
     - 76.2 / 1.5
     - 155.7 / 1.06
   * - ss
     - 54.8 / 1.5
     - 130.1 / 1.5
   * - ss_n40C_1v60
     - 44.1 / 1.5
     - 155.7 / 1.46
   * - tt_025C_0v90
     - 155.7 / 28.4
     - 155.7 / 8.74
   * - ss_n40C_0v81
     - 155.7 / 2117
     - 155.7 / 206

At the slowest corner of each configuration, HI released into 44.1 fF
recovers from 20% to 80% of VPWR in 1.5 ns at ss_n40C_1v60, and into
155.7 fF in 2.12 us at ss_n40C_0v81. At the low corners both outputs stay
within the index up to its last load.

The checks
----------

signoff treats conb_1 as a cell with two outputs and no inputs. Its logic
check has one vector to run, since there is no input to move. At each
corner of each configuration it simulates the extracted cell from its DC
operating point for one step and compares HI and LO with Liberty's
functions and with the Verilog model (``assign HI = 1'b1; assign LO =
1'b0;``). Each of the four items a corner (conb_1/tt/liberty/HI,
conb_1/tt/verilog/LO and so on) reported "1 steps agree" at tt, ss and
ss_n40C_1v60, and at tt_025C_0v90 and ss_n40C_0v81 in the low-domain
configuration. The liberty check found its pins, area, senses and
completeness right, with 0 of 0 tables. The arcs check notes "no Liberty
arc to simulate: conb_1" and so does not simulate its leakage, which is
ours to check (below). LEF, LVS, DRC, original and abutment passed in
both configurations (``signoff run ... --only
liberty,logic,arcs,lef,lvs,drc,abutment,original``). The logic check
starts from the DC point and never powers the cell up, so the power-up is
studied here.

Power-up
--------

``tclsh study/conb_power.tcl`` takes the extracted conb_1 at every corner
of both configurations with 5 fF of plain capacitance on HI and on LO,
first at its DC operating point, then with VPWR (and VPB with it) ramped
from 0 in 10 ns and in 1 us. The figures below hold for those 5 fF only.
Under gate loads such as the block's, both outputs start near half the
supply, and at ss_n40C_1v60 they reach their rails far later than 1 us
after the ramp.

- At the DC point HI equals VPWR and LO lies within 2e-12 V of VGND at
  every corner, and VPWR delivers under 4e-17 W.
- LO stays low throughout. It rises to at most 0.095 V at tt, 0.090 V at
  ss, 0.111 V at ss_n40C_1v60, 0.081 V at tt_025C_0v90 and 0.067 V at
  ss_n40C_0v81, the highest being 8.9% of the supply, at tt_025C_0v90
  after the 10 ns ramp. These are the charge that the rising supply
  couples onto LO before HI turns the nfet on.
- HI follows VPWR once VPWR passes the pfet's threshold. At the 1.8 V
  corners it is within 1% of VPWR as the ramp ends. At tt_025C_0v90 it
  gets there 2.8 ns after the 10 ns ramp. At ss_n40C_0v81 it gets there
  352 ns after the 10 ns ramp and 281 ns after the 1 us ramp.
- 1 us after either ramp HI is at VPWR and LO at VGND to within 1e-15 V,
  and VPWR's current is under 3e-17 A at every corner. So the cell settles
  to the same nothing that its DC point draws.

Against the kit
---------------

The kit's sky130_fd_sc_hd__conb_1 ties HI to VPWR and LO to VGND through
two poly resistors, 3 sites of its 0.46 um (3.75 um2) against our 2 sites
of 0.48 um (3.20 um2, M/K 0.85). Its Liberty has no timing either, gives
its leakage as the cell's figure alone (3.24 pW at tt) and sets
max_capacitance to 1.90 pF on HI and 2.05 pF on LO, with max_transition
1.0 ns. doc/compare.rst (``taskset -c 2,3 make -j2 compare`` on commit
4d4b361) compares the two cells on area and leakage only. Our run of the kit's extracted layout
gives a leakage of 0 as well, because its resistors also sit at zero
bias. In the kitref run, the reference check leaves the kit's conb_1
out, "for want of a shipped table of the same arc and range", and the
logic check passes it.
