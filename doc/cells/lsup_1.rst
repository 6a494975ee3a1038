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
is 17 sites wide, 8.16 um by 3.33 um (27.17 um2).

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - layer
     - tracks reached (x, y in um)
   * - A
     - input, referred to VDDL
     - li1
     - 1.20 at y = 1.295 and 1.665
   * - X
     - output
     - li1
     - 0.72 at y = 0.925 to 2.035, four crossings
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

lsup_1 is a current-mirror shifter. No device has its source or body on
VDDL, so VDDL is only a gate bias on its met2 track and the cell needs no
second nwell. The lvt nfets are the input stage alone: MA1 and MA2 are
driven by A, and MB has its gate on VDDL and its source on A, so that it
conducts when A is low. XNA1 and XNA2, also driven by A, are standard
nfets.

.. list-table::
   :header-rows: 1

   * - device
     - gate
     - between
     - W (um)
   * - MA1, MA2 (lvt)
     - A
     - e, VGND
     - 2 x 0.85
   * - MB (lvt)
     - VDDL
     - o, A
     - 0.85
   * - XPD
     - d
     - d, VPWR (the mirror's diode)
     - 0.42
   * - XPM1 to XPM3
     - d
     - q, VPWR
     - 3 x 1.12
   * - XPC
     - e
     - o, q
     - 0.42
   * - XPS
     - X
     - e, d
     - 0.42
   * - XPA1, XPA2
     - A
     - VPWR to h in series
     - 0.42 each
   * - XPO
     - o
     - e, h
     - 0.42
   * - XPK
     - X
     - d, h
     - 0.42
   * - XPR
     - o
     - r, VPWR
     - 0.42
   * - XNM1
     - r
     - r, s1 (a diode)
     - 0.42
   * - XNM2
     - r
     - d, s2
     - 0.42
   * - XNA1, XNA2
     - A
     - s1 or s2, VGND
     - 0.42 each
   * - XN3, XP3
     - e
     - X, VGND or VPWR
     - 0.65, 1.0

When A rises, MA1 and MA2 pull e down. While X is still low, XPS joins e
to d, so their current runs through the diode XPD, and XPM1 to XPM3 mirror
it into o through XPC. The pull-up that MA1 and MA2 meet is XPA1 and XPA2
in series with XPO, whose gates are A, so it is weakest exactly when it
must lose. Once e is below the inverter's threshold, X rises, XPS opens and
MA1 and MA2 hold e at VGND with nothing left against them.

Whenever A is high and o is short of VPWR, o must be refilled, whether or
not X switched. A low glitch of A can pull o down through MB and end
before X falls, so that XPS stays off and the mirror gets no current
from e, while XPO, XPA1 and XPA2 feed e against MA1 and MA2. XPR senses o
as XPO does, with its source on VPWR, and its current runs through the
diode XNM1. XNM2 copies that current out of d, so the mirror refills o
with it until XPR, and with it XPO, is off. XNA1 and XNA2 cut both
branches while A is low.

When A falls, MB pulls o down into A. The only pull-up on o is the
mirror's subthreshold current, set by d, so MB wins at once, and its
current, which maj3_1 must sink, is the charge of o alone. XPO then pulls
e up through XPA1 and XPA2, now fully on, X falls, XPK lifts d to VPWR
from the same node and XPS joins d to e, so that the mirror is off before
o is low. MA1 and MA2 are off and meet nothing.

What pulls each node to its rail after each edge:

.. list-table::
   :header-rows: 1

   * - node
     - after A rises
     - after A falls
   * - e
     - VGND through MA1 and MA2; XPO (o high) and XPS (X high) are off
     - VPWR through XPA1, XPA2 and XPO; MA1 and MA2 are off
   * - X
     - VPWR through XP3
     - VGND through XN3
   * - o
     - VPWR through XPM1 to XPM3 and XPC, first by the current that XPS
       (X low) or XNM2 (XPR on) draws from d, then by the subthreshold
       current that d sets; MB is off with its gate and source both at
       VDDL
     - VGND through MB into A; XPM1 to XPM3 are off with d at VPWR
   * - d
     - a subthreshold drop below VPWR, recovering through XPD as XPS opens
       and r falls; this drop is o's holding current
     - VPWR through XPK and XPS
   * - r
     - VGND through XNM1 and XNA1, down to a subthreshold level once XPR
       is off; it drives only XNM1 and XNM2
     - VPWR through XPR; XNA1 and XNA2 are off
   * - s1, s2
     - VGND through XNA1 and XNA2
     - left below r and d between the off XNA1 and XNA2 and XNM1 and XNM2;
       they drive no gate
   * - h, h1
     - VPWR through XPA1 and XPA2 (no path on: XPO and XPK are off)
     - VPWR through XPA1 and XPA2
   * - q
     - VPWR, with o, through XPC
     - left between the off XPM1 to XPM3 and the off XPC; it drives no gate

Two nodes rest short of their rails by design after A rises. r is the
gate of a mirror that carries only XPR's leakage once o is at VPWR, so it
settles a subthreshold level above VGND, and d sits the drop at which XPD
carries what XNM2 copies. Holding o at VPWR takes some current through
the mirror, and any pull-up on o must be one that MB can overcome through
A: maj3_1's output nfet is barely above its threshold at 0.7 V and
-40 C, and every pull-up gated by a rail is microamperes even as a stack
of minimum pfets. ``tclsh
study/lsup_nodes.tcl`` reads every node 1 ns, 10 ns and 1 us after A has
settled from each edge and after A returns from the widest glitch that
leaves X high, on the lsup_vddl bench's deck. 1 us after the rise, o is
within 1 mV of VPWR at every corner.

.. list-table::
   :header-rows: 1

   * - corner
     - d, 1 us after the rise (V)
     - r, 1 us after the rise (V)
     - VPWR's current then (nA)
   * - tt
     - 1.522
     - 0.354
     - 0.479
   * - ss
     - 1.444
     - 0.350
     - 0.806
   * - ss_n40C_1v60
     - 1.049
     - 0.526
     - 0.223

The case lsup-nodes-rail in tests/lsup.test asks o and d to be within 1%
of VPWR 1 us after A has settled high at ss_n40C_1v60 and 0.81 V. d is
not, and the case is a listed miss in ``signoff/pending``. The currents
that follow are the rows below.

Sizing
------

MA1 and MA2 are two lvt fingers so that they beat XPA1 and XPA2 at tt and
the lowest VDDL, where the pull-up weakened by A is strongest. XPM1 to
XPM3 carry 3.36 um against XPD's 0.42 um, so that the mirror finishes o
before d recovers. The lvt width, 0.85 um, keeps lvtn 0.19 um from the
VGND edge, as in the first drawing (review row 40). XPR, XNM1, XNM2, XNA1
and XNA2 are minimum devices at 0.42 um. XPR's source is on VPWR rather
than on h, so that its current does not pass XPA1 and XPA2, which A
weakens. XNM1 and XNM2 copy 1 to 1 and the mirror multiplies by 8, so o
is refilled with far more than XPO's current. L is 0.15 um everywhere.

Quiescent current
-----------------

The lsup_vddl bench reads VPWR's current over 100 ns starting 1 us after A
has settled within 1% of VDDL and of 0, at the corner's own VDDL, A driven
by maj3_1 and 5 fF on X. iq_rise_na is the greater of that after a full
rise and that after the worst glitch (below), and iq_fall_na follows the
fall. ``signoff sim signoff/kilmaj.toml lsup_vddl --corner CORNER`` on the
change that added XPR, XNM1, XNM2, XNA1 and XNA2:

.. list-table::
   :header-rows: 1

   * - corner
     - iq_rise_na
     - iq_fall_na
     - limit of lsup_quiet_after_rise and _fall
   * - tt
     - 1.780
     - 0.322
     - 10
   * - ss
     - 0.806
     - 1.858
     - 10
   * - ss_n40C_1v60
     - 2.182
     - 0.0302
     - 10

The characteriser also holds every screening point's edges for 50 us and
compares the current at each window's end with the DC current of the same
state (doc/characterisation.rst). For lsup_1 the worst window reads 0.0845 nA against 0.0843 nA at DC at tt and 0.0160 nA
against 0.0126 nA at ss_n40C_1v60, both after A rises, and 1.918 nA
against 1.918 nA at ss after A falls (the reports of the runs that wrote
the committed Liberty).

Glitches
--------

The bench also glitches A from its settled high level. maj3_1's three
inputs fall and rise again with 0.2 ns edges, and VPWR's current is read
over the same window from A's last return to within 1% of VDDL. The
widths are doubled from 0.1 ns until X falls below half VPWR and then
halved eight times between the widest without a fall and the narrowest
with one. A grid of 48 steps up to that narrowest fall follows, and then
six halvings of the step about the worst width so far, each trying half a
step either side. The search is there because a glitch that takes o only
partly down draws most in a peak some 20 ps wide, at tt about 0.85 ns,
where XPR's current is already small and XPO's not yet nothing. The
bisection's widths crowd at the narrowest fall and pass that peak. Even
grids of 40 to 124 widths at each corner (``kilmaj::lsup_glitch_point``
in a loop, run for this note) found no width above the sweep's worst.
The same run as above:

.. list-table::
   :header-rows: 1

   * - corner
     - after the full rise (nA)
     - worst glitch (ns)
     - after it (nA)
     - narrowest glitch that lets X fall (ns)
   * - tt
     - 0.460
     - 0.854
     - 1.780
     - 1.425
   * - ss
     - 0.789
     - 1.18
     - 0.806
     - 2.531
   * - ss_n40C_1v60
     - 0.214
     - 47.72
     - 2.182
     - 50.1

Stated VDDL minimum
-------------------

The stated minimum at each corner is the lowest VDDL above which every
1 mV step, from the corner's own VDDL down, gives full swing: X within 1%
of VGND and of VPWR 50 ns after A has settled within 1% of its new level,
with A driven by maj3_1 at VDDL (its three inputs tied) and 5 fF on X.
``make lsup-sweep`` writes them to char/lsup_1.tcl; the lsup_vddl bench of
``signoff`` runs the cell at the stated value and 10 mV below it. The
figures are those of ``make lsup-sweep`` on the change that added XPR,
XNM1, XNM2, XNA1 and XNA2.

.. list-table::
   :header-rows: 1

   * - corner
     - VDDL of the corner (V)
     - stated minimum (V)
     - under the slowest datapath supply, 0.81 V (mV)
     - limit of lsup_stated_min_margin (V)
   * - tt
     - 0.90
     - 0.620
     - 190
     - 0.71
   * - ss
     - 0.81
     - 0.608
     - 202
     - 0.71
   * - ss_n40C_1v60
     - 0.81
     - 0.630
     - 180
     - 0.71

Just below the minimum at tt the rise is what fails. At 0.619 V, MA1 and
MA2 pull e only to 1.17 V against the diode XPD through XPS, so e stays
above the inverter's threshold, X never rises and XPS never opens (a run
of kilmaj::lsup_edges at 0.619 V, read 1 ns before the fall). The DC
sweep of the same netlists keeps full swing further down, so the case
lsup-dc-check does not confirm the minimum and stays a listed miss.

Mismatch
--------

``KILMAJ_LSUP_MARGIN=1 signoff sim signoff/kilmaj.toml lsup_vddl --corner tt
--samples 30`` runs the bench on 30 mismatch samples with signoff's fixed
seeds, at tt. With KILMAJ_LSUP_MARGIN set, the bench also sweeps each
sample from 0.81 V down in 1 mV steps and prints the first VDDL without
full swing. This is a study and gates nothing.

.. list-table::
   :header-rows: 1

   * - figure, 30 samples at tt
     - value
   * - first VDDL without full swing, least to greatest
     - 0.598 V to 0.632 V
   * - its mean and standard deviation
     - 0.616 V, 8.8 mV
   * - samples with full swing at the stated 0.620 V
     - 21 of 30
   * - samples with full swing 10 mV below it
     - 6 of 30
   * - greatest sample against the margin row's 0.71 V
     - full swing from 0.633 V up, 77 mV under it
   * - after the full rise, least, median and greatest
     - 0.13, 0.44 and 9.16 nA
   * - iq_rise_na (the worst glitch in every sample), least, median and
       greatest
     - 1.25, 2.33 and 12.17 nA
   * - iq_fall_na, least to greatest
     - 0.22 to 0.63 nA

The run took 40.4 minutes on four cores, on the change that added the
grid and search to the glitch sweep. The stated minimum is the nominal
cell's, so it holds for about two thirds of the samples; every sample
keeps full swing from 0.633 V up, 177 mV under the slow corners' 0.81 V.

The quiet current spreads far wider than the nominal cell suggests. 1 us
after the rise, VPWR still feeds d's recovery through XPD while XNM2
copies what XNM1 passes at r's subthreshold level, and a small difference
between the two thresholds scales that copy exponentially. After the
worst glitch, one sample of 30 draws 12.17 nA, over the 10 nA of
lsup_quiet_after_rise, and the next two 9.29 and 7.20 nA. The row holds
for the nominal cell at every corner, and this miss is listed in
``signoff/pending`` (lsup-mismatch-glitch).

Timing
------

The Liberty figures are read by ``tclsh study/corner_delays.tcl lsup_1``
from the committed Liberty, at a 53.1 ps input transition and a 3.39 fF
load, with VDDL at the corner's own level.

.. list-table::
   :header-rows: 1

   * - corner
     - VDDL (V)
     - A to X rise / fall (ps)
   * - tt (1.8 V, 25 C)
     - 0.90
     - 168.5 / 546.0
   * - ss (1.6 V, 100 C)
     - 0.81
     - 353.7 / 962.2
   * - ss_n40C_1v60 (1.6 V, -40 C)
     - 0.81
     - 550.4 / 1363

The fall is MB discharging o and XPO with XPA1 and XPA2 raising e. At
rest with A high, XNM2 carries the subthreshold current that XNM1 sets on
r, so d sits below VPWR and the mirror holds o at VPWR against MB when
the fall begins. That hold is what the fall costs at the cold corner.

Every edge of the characteriser starts from the DC state. ``tclsh
study/lsup_fall_gap.tcl`` times the extracted cell's fall at each
corner's index point (53.1 ps, 3.39 fF, A an ideal ramp at VDDL) from the
DC state and at gaps after a real rise. The DC state reproduces the
table within 0.1%. The figures are the change from the table:

.. list-table::
   :header-rows: 1

   * - corner
     - table fall (ps)
     - 5 ns after a rise
     - 20 ns
     - 100 ns
     - 300 ns
     - 2 us
   * - tt
     - 546.0
     - +0.3%
     - -0.2%
     - -0.2%
     - -0.2%
     - +0.7%
   * - ss
     - 962.2
     - +6.7%
     - +1.0%
     - +0.1%
     - 0.0%
     - +0.8%
   * - ss_n40C_1v60
     - 1362.8
     - -28.5%
     - +2.7%
     - +0.2%
     - +0.1%
     - +0.5%

A fall soon after a rise meets o, d and r still on their way. At ss it is
slower than the table, by 6.7% 5 ns after the rise and by far more 2 ns
after it, and at ss_n40C_1v60 a fall 10 ns after the rise is also far
slower than the table. At ss_n40C_1v60 a fall 5 ns after the rise is 28.5%
faster, because o is not yet back at VPWR, so the table bounds neither the
maximum nor the minimum delay of a fall within 100 ns of a rise. From
100 ns after a rise the table holds within 0.8% at every corner.

Against the kit
---------------

doc/compare.rst (``make compare`` on the change that added XPR, XNM1, XNM2,
XNA1 and XNA2) sets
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
     - 0.620 (stated, at VDDL)
     - 1.2 (rated)
     - 0.52
   * - area (um2)
     - 27.17
     - 35.03
     - 0.78
   * - A to X rise / fall (ps)
     - 73.7 / 463.6
     - 219.8 / 176.6
     - 0.34 / 2.62
   * - rise plus fall energy (fJ)
     - 63.8
     - 114.6
     - 0.56
   * - leakage, mean of states (pW)
     - 343.3
     - 8.45
     - 40.6

lsup_1 takes 0.78 of the kit's area, since it needs no second well, rises
three times sooner and takes 0.56 of the energy; it falls 2.6 times later
and leaks 41 times more (lvt input stage against the kit's hvt pfets). The
area ratio checks by hand: 17 sites of 0.48 um by 3.33 um is 27.173 um2,
and the kit's LEF gives 35.03 um2.

Planted faults
--------------

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - must fail
     - result
   * - lsup_1_cross_coupled_cut
     - the poly bar that carries d, the node that couples the mirror's two
       branches, from XPD to XPM1 to XPM3 cut short
     - lvs
     - caught: 17 nets in the layout against 16 in the schematic, d
       unmatched (``signoff run signoff/kilmaj.toml`` in CI, on the change
       that added XPR, XNM1, XNM2, XNA1 and XNA2)
   * - lsup_1_cut_restored
     - the layout and schematic of the cross-coupled cell that the mirror
       replaced, whose n1 pull-up is cut by X
     - spec:lsup_quiet_after_rise
     - caught: 3953 nA at tt, 1971 nA at ss and 405 nA at ss_n40C_1v60
       (``signoff sim signoff/kilmaj.toml lsup_vddl`` on a patched copy of
       the change that added the grid and search to the glitch sweep)
   * - lsup_1_glitch_restored
     - the layout and schematic of the cell without XPR, XNM1, XNM2, XNA1
       and XNA2
     - spec:lsup_quiet_after_rise
     - caught: 911.5 nA after a 1.127 ns glitch at tt, 14.9 nA after
       1.853 ns at ss and 11.4 nA after 46.58 ns at ss_n40C_1v60 (the same
       run)
