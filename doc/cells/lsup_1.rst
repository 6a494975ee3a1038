lsup_1
======

lsup_1 is the low-to-high level shifter at the boundary of the datapath,
X = A, with A referred to VDDL (the datapath's supply, 0.9 V at tt and
0.81 V at both slow corners) and X to VPWR. It sits in a 1.8 V row and
takes VDDL from a met2 track of its own. Its Liberty marks it as a level
shifter (``is_level_shifter``, ``level_shifter_type : LH``, and on A
``level_shifter_data_pin``, ``input_signal_level`` and
``related_power_pin`` VDDL and ``input_voltage_range`` from the stated
minimum of the corner to VPWR), so that a resizer leaves it in place. It
is 10 sites wide, 4.80 um by 3.33 um (15.98 um2).

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - layer
     - tracks reached (x, y in um)
   * - A
     - input, referred to VDDL
     - li1
     - three crossings (``kilmaj::pin_access``)
   * - X
     - output
     - li1
     - six crossings
   * - VDDL
     - input supply
     - met2, y = 1.500 to 1.830 across the cell (centre 1.665)
     -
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

No device of lsup_1 has its source or body on VDDL. The input stage is two
kinds of nfet_01v8_lvt: XM1 has its gate on VDDL and its source on A, so
that it pulls n1 down to A when A is low and is off when A is at VDDL; XM2a
to XM2d are driven by A and pull n2 down. VDDL is therefore only a gate
bias, on its met2 track, and the cell needs no second nwell (a pfet with
its source on VDDL would need one 1.27 um from the VPWR well, nwell.2a).
The two pull-ups are cross-coupled pfets at 1.8 V. n1's pull-up P1 is gated
by n2 and cut by X, so that when A falls XM1 pulls n1 down without a fight;
n2's pull-up P2 is a stack of four, so that XM2 wins against it at a low
VDDL when A rises. The output inverter has the widths of the kit's inv_1.

.. list-table::
   :header-rows: 1

   * - device
     - gate
     - between
     - W (um)
   * - XM1 (lvt)
     - VDDL
     - n1, A
     - 0.85
   * - XM2a to XM2d (lvt)
     - A
     - n2, VGND
     - 4 x 0.85
   * - XP1a, XP1b, XP1c
     - n2, n2, X
     - n1 to VPWR in series
     - 0.42 each
   * - XP2a to XP2d
     - n1
     - n2 to VPWR in series
     - 0.42 each
   * - XN3, XP3
     - n2
     - X, VGND or VPWR
     - 0.65, 1.0

Sizing
------

The input stage is weakest at ss_n40C_1v60: the lvt nfets' gate drive at
0.81 V is smallest cold. The sizes were set on the schematic against that
corner: four lvt nfets in parallel against P2 at four in series, so that
the rising edge wins at a low VDDL, and the X cut on P1 so that the falling
edge does not fight. The lvt width, 0.85 um, is the largest that the
drawing allows: Magic draws lvtn 0.18 um round each gate, and it must stay
0.19 um from the VGND edge so that two rows mirrored about VGND keep
lvtn.2, while A's poly contact must stay 0.19 um from the top of the
diffusion (licon.14). A first drawing at 0.9 um failed ``signoff``'s
abutment check on lvtn.2 and lvtn.1a. L is 0.15 um everywhere.

The price is the falling edge. When A falls, n1 must fall from near VPWR
through XM1 and the four-pfet stack must then raise n2, so A to X fall is
about seven times the rise at tt (below). The cell also leaks more than
the kit's shifter, most of it with A low (0.55 nW against 0.02 nW with A
high, tt), when the four lvt nfets hold off the full VPWR on n2.

Stated VDDL minimum
-------------------

The stated minimum at each corner is the lowest VDDL above which every
1 mV step, from the corner's own VDDL down, gives full swing: X within 1%
of VGND and of VPWR 50 ns after A has settled within 1% of its new level,
with A driven by maj3_1 at VDDL (its three inputs tied) and 5 fF on X.
``make lsup-sweep`` writes them to char/lsup_1.tcl; the lsup_vddl bench of
``signoff`` runs the cell at the stated value and 10 mV below it. The
figures are those of ``make lsup-sweep`` on the change that added the
cell; the rows are those of ``signoff run signoff/kilmaj.toml`` on the
same change.

.. list-table::
   :header-rows: 1

   * - corner
     - VDDL of the corner (V)
     - stated minimum (V)
     - under the slowest datapath supply, 0.81 V (mV)
     - limit of lsup_stated_min_margin (V)
   * - tt
     - 0.90
     - 0.603
     - 207
     - 0.71
   * - ss
     - 0.81
     - 0.582
     - 228
     - 0.71
   * - ss_n40C_1v60
     - 0.81
     - 0.686
     - 124
     - 0.71

A step is full swing only if maj3_1 moved A at all (A crossed half of
VDDL both ways) and A settled. Where A moved but never settled within
the windows (2 us at tt and ss, 10 us at ss_n40C_1v60, each doubled twice),
the input stage held it off its level, and that step has no full swing.
That is what happens just below the minimum at tt: when A falls, X falls
and turns P1c on before n2 is high, P1 raises n1 against XM1, the current
runs through A into maj3_1 and holds A near 0.15 V, and X wanders in a slow
cycle through n2, X, P1c, n1 and P2. An ngspice run of the sweep's deck at
0.604 V on the first drawing (lvt nfets 0.9 um wide), with A falling at
2 us, gave X at 0.09 V, 0.92 V and 0.56 V at 5 us, 20 us and 59 us and A
at 0.15 V throughout.

A DC sweep of the same netlists does not confirm the minimum (the case
lsup-dc-check in tests/lsup.test, a listed miss in signoff/pending): the
loss is dynamic, and the DC points near it need ngspice's gmin stepping,
which the project's runs count as an error.

Mismatch
--------

``KILMAJ_LSUP_MARGIN=1 signoff sim signoff/kilmaj.toml lsup_vddl --corner tt
--samples 30`` runs the bench on 30 mismatch samples with signoff's fixed
seeds, at tt, on the change that added the cell (12.5 minutes on 8 cores).
With KILMAJ_LSUP_MARGIN set, the bench also sweeps each sample from 0.81 V
down in 1 mV steps and prints the first VDDL without full swing. This is a
study and gates nothing.

.. list-table::
   :header-rows: 1

   * - figure, 30 samples at tt
     - value
   * - first VDDL without full swing, least to greatest
     - 0.577 V to 0.686 V
   * - its mean and standard deviation
     - 0.625 V, 32 mV
   * - samples with full swing at the stated 0.603 V
     - 11 of 30
   * - samples with full swing 10 mV below it
     - 6 of 30
   * - greatest sample against the margin row's 0.71 V
     - full swing from 0.687 V up, 23 mV under it

The stated minimum is the nominal cell's, so it holds for only a third of
the samples; every sample keeps full swing from 0.687 V up, under the
margin row's bound and 123 mV under the slow corners' 0.81 V. One sample
lost full swing at 0.618 V and had it again at 0.603 V, as the sweep's
pass, fail and pass case allows for.

Timing
------

The Liberty figures are read by ``tclsh study/corner_delays.tcl lsup_1``
from the committed Liberty, at a 53.1 ps input transition and a 3.39 fF
load, with VDDL at the corner's own level. The A capacitance is charge over
the VDDL swing, and includes the current that XM1 draws from A.

.. list-table::
   :header-rows: 1

   * - corner
     - VDDL (V)
     - A to X rise / fall (ps)
     - capacitance A (fF)
     - max_capacitance (fF)
   * - tt (1.8 V, 25 C)
     - 0.90
     - 110.9 / 775.1
     - 12.46
     - 155.7
   * - ss (1.6 V, 100 C)
     - 0.81
     - 198.1 / 1333
     - 12.46
     - 141.4
   * - ss_n40C_1v60 (1.6 V, -40 C)
     - 0.81
     - 311.1 / 1691
     - 10.58
     - 112.7

At tt, with VDDL set to each value and the same characterisation
(``tclsh study/lsup_delays.tcl``, at the same point):

.. list-table::
   :header-rows: 1

   * - VDDL at tt (V)
     - A to X rise / fall (ps)
     - X rise / fall transition (ps)
   * - 0.90
     - 110.9 / 775.1
     - 49.3 / 114.7
   * - 0.81
     - 146.4 / 858.9
     - 55.1 / 114.4
   * - 0.603 (stated minimum)
     - 20946 / 3818
     - 390.0 / 169.1

At the stated minimum the rise takes 21 ns, inside the 50 ns that full
swing allows.

Against the kit
---------------

doc/compare.rst (``make compare`` on the change that added the cell) sets
lsup_1 beside sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1. The kit's
Liberty rates its input supply from 1.2 V to 2.1 V and has no figure at
0.9 V, so both cells are run with the input supply equal to VPWR (our VDDL,
its VPWRIN, which signoff/kitref.toml biases to vdd). At tt, 53.1 ps and
3.18 fF:

.. list-table::
   :header-rows: 1

   * - figure
     - lsup_1 (M)
     - kit Liberty (K)
     - M/K
   * - lowest input supply (V)
     - 0.603 (stated, at VDDL)
     - 1.2 (rated)
     - 0.50
   * - area (um2)
     - 15.98
     - 35.03
     - 0.46
   * - A to X rise / fall (ps)
     - 55.6 / 682.3
     - 219.8 / 176.6
     - 0.25 / 3.86
   * - rise plus fall energy (fJ)
     - 44.4
     - 114.6
     - 0.39
   * - leakage, mean of states (pW)
     - 282.4
     - 8.45
     - 33.4

lsup_1 is less than half the kit's area, since it needs no second well,
rises four times sooner and takes 0.39 of the energy; it falls 3.9 times
later and leaks 33 times more (lvt input stage against the kit's hvt
pfets). The area ratio checks by hand: 10 sites of 0.48 um by 3.33 um is
15.984 um2, and the kit's LEF gives 35.03 um2.

Planted fault
-------------

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - must fail
     - result
   * - lsup_1_cross_coupled_cut
     - the poly bar that carries n2 to the gates of P1a and P1b cut short,
       so that P1b's gate is a stub of its own
     - lvs
     - caught: 15 nets in the layout against 14 in the schematic, n2
       unmatched (``signoff run signoff/kilmaj.toml`` on the change that
       added the cell)

Redraw
------

The committed circuit does not settle after A rises. XM1 lifts n1 only to
about VDDL less its threshold, and X cuts n1's pull-up (XP1c) while A is
high, so n1 is left there and the four-pfet stack that n1 drives conducts
against n2's lvt pull-downs. The lsup_vddl bench reads VPWR's current 1 us
after A has settled high and low at the corner's own VDDL, for the rows
lsup_quiet_after_rise and lsup_quiet_after_fall (at most 10 nA). On the
extracted cell (``signoff sim signoff/kilmaj.toml lsup_vddl``):

.. list-table::
   :header-rows: 1

   * - corner
     - iq_rise_na
     - iq_fall_na
   * - tt
     - 1988
     - 0.30
   * - ss
     - 1386
     - 1.86
   * - ss_n40C_1v60
     - 309
     - 0.010

Any pull-up that A's fall must overcome draws its current through A, and
maj3_1's output nfet, driven at VDDL, is barely above its threshold at
0.7 V and -40 C. A pull-up gated by a rail stays in the microamperes even
as a stack of minimum pfets at L = 0.15 um, so the node that MB pulls down
on the fall can only be held by a subthreshold current. The redraw therefore takes a
current-mirror shifter (study/lsup_1_mirror.cdl, 15 devices):

* MA1 and MA2 (lvt, gate A) pull e down when A rises. The current runs
  through XPS and the diode XPD, and XPM1 to XPM3 mirror it into o through
  XPC, whose gate is e. Once e is low X rises, XPS opens and d recovers
  through XPD, and XPM1 to XPM3 finish o with the charge that d's recovery
  gives them.
* MB (lvt, gate VDDL, source A) pulls o down when A falls, against the
  mirror's subthreshold hold alone. XPO then pulls e up through XPA1 and
  XPA2, whose gates are A, so that the same pull-up is weak while A is
  high and MA1 and MA2 win it on the rise. XPK lifts d from the same node
  when X falls, so that the mirror stays off on the fall.
* XN3 and XP3 drive X from e, with the kit's inv_1 widths.

No device has source or body on VDDL, and the lvt nfets are the input
stage alone. ``tclsh study/lsup_mirror.tcl`` runs the schematic and the
committed one on the bench's own deck (A driven by the extracted maj3_1,
5 fF on X):

.. list-table::
   :header-rows: 1

   * - corner
     - VDDL (V)
     - full swing
     - iq_rise_na / iq_fall_na
     - same states at DC (nA)
     - o, d at the end of the high window (V)
   * - tt
     - 0.90
     - 1
     - 0.021 / 0.293
     - 0.026 / 0.297
     - 1.801, 1.641
   * - tt
     - 0.70
     - 1
     - 0.021 / 0.293
     - 0.027 / 0.297
     - 1.801, 1.641
   * - ss
     - 0.81
     - 1
     - 0.151 / 1.83
     - 0.193 / 1.90
     - 1.600, 1.563
   * - ss
     - 0.70
     - 1
     - 0.151 / 1.85
     - 0.193 / 1.90
     - 1.600, 1.563
   * - ss_n40C_1v60
     - 0.81
     - 1
     - 0.110 / 0.007
     - 0.009 / 0.007
     - 1.595, 1.240
   * - ss_n40C_1v60
     - 0.70
     - 1
     - 0.176 / 0.007
     - 0.009 / 0.007
     - 1.438, 1.252

The committed circuit gives 1844, 1143 and 316 nA after the rise in the
same run. Two points are still open for the redraw. d, the mirror's gate,
rests a subthreshold drop below VPWR while A is high (0.36 V at
ss_n40C_1v60), because that drop is what sets o's holding current. o itself
is 5 mV short of VPWR 10 us after the rise at ss_n40C_1v60 and VDDL 0.81 V,
and 162 mV short at 0.70 V, where XPM1 to XPM3 finish it more slowly than
d recovers. The layout, the Liberty and the stated minima follow once these
are settled; until then the cell above is the committed one.
