CI budget
=========

The plan allows 60 minutes for the whole of CI on 2 cores. The figures
below were measured on this machine (``nproc`` gives 8). The 2-core runs
were pinned with ``taskset -c 0,1``.

Characterisation
----------------

``make bench`` runs the characterisation of ``make lib``: every logic cell
at every corner of both configurations in ``kilmaj::char_pool``, with as
many workers as ``nproc`` gives (2 under ``taskset -c 0,1``), and writes
``build/bench/budget.txt``. Each job's seconds include its model load,
which has a column of its own (0.0 where the job took over its worker's
session for another corner of the same process). The last column counts
the entries that moved from the committed Liberty beyond 1% (and 0.5 ps
for a time), by ``kilmaj::lib_moved``.

The figures below are from ``taskset -c 0,1 make bench`` on commit
c1df76c, with the low corners tt_025C_0v90 and ss_n40C_0v81 added. A
2-core ``.ci/run`` ran on two other cores beside it.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - worker
     - seconds
     - load
     - transients
     - reltol, step
   * - fa_1
     - tt_025C_0v90
     - w1
     - 221.9
     - 5.5
     - 842
     - 1e-5, 146 ps
   * - fa_1
     - ss_n40C_0v81
     - w2
     - 238.9
     - 5.5
     - 798
     - 1e-5, 7.37 ns
   * - fa_1
     - tt
     - w1
     - 116.5
     - 0.0
     - 805
     - 1e-4, 50 ps
   * - fa_1
     - ss_n40C_1v60
     - w2
     - 129.8
     - 0.0
     - 838
     - 1e-4, 50 ps
   * - fa_1
     - ss
     - w1
     - 140.3
     - 6.5
     - 794
     - 1e-4, 50 ps
   * - maj3_1
     - ss_n40C_0v81, ss_n40C_1v60, ss, tt_025C_0v90, tt
     - w2
     - 55.6, 23.0, 22.7, 48.7, 18.6
     - 6.3, 0.0, 0.0, 6.7, 0.0
     - 509, 507, 469, 509, 469
     - 1e-5 at the low corners
   * - min3_1
     - ss_n40C_0v81, ss_n40C_1v60, ss, tt_025C_0v90, tt
     - w1, w1, w1, w2, w1
     - 65.3, 17.3, 16.5, 57.9, 23.7
     - 6.2, 0.0, 0.0, 5.8, 6.2
     - 467, 507, 513, 511, 513
     - 1e-6 at the low corners

No entry moved from the committed Liberty. The pool took 601.5 s of wall
time on the two cores, with 1196.7 s in jobs, and the workers had 601.5 s
and 595.2 s of jobs. fa_1 at ss_n40C_0v81, the slowest job, took 238.9 s
for 798 transients. The bench projects the first release at 15.0 minutes
on 2 cores for five corners (line 16 minutes); that projection applies the
mean figures of all fifteen jobs to every planned cell.

At the low corners the cell's scale (its settling at the fastest point
over 2 ns) sets the step: 7.37 ns for fa_1 at ss_n40C_0v81, where its
scale is 147. A fine ``reltol`` resolves each edge and lets the long holds
take long steps, so a transient there costs about twice one at 1.8 V
(0.29 s against 0.15 s for fa_1).

The figures of the three 1.8 V corners alone, from ``taskset -c 0,1 make
bench`` on commit 50f2223, before the low corners were added:

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - worker
     - seconds
     - load
     - transients
   * - fa_1
     - ss
     - w1
     - 105.1
     - 5.3
     - 794
   * - fa_1
     - ss_n40C_1v60
     - w1
     - 115.3
     - 0.0
     - 838
   * - fa_1
     - tt
     - w2
     - 111.2
     - 5.0
     - 803
   * - maj3_1
     - tt, ss, ss_n40C_1v60
     - w2
     - 22.8, 23.4, 20.7
     - 5.0, 5.0, 0.0
     - 467, 462, 506
   * - min3_1
     - tt, ss, ss_n40C_1v60
     - w2
     - 19.0, 19.6, 14.4
     - 5.8, 5.7, 0.0
     - 511, 506, 506

The pool took 231.2 s of wall time on the two cores, with 451.6 s in jobs.

Before and after, on this machine:

.. list-table::
   :header-rows: 1

   * - run
     - commit
     - wall time
     - seconds in jobs
   * - ``taskset -c 0,1 make bench`` (then one job after the other)
     - b0e0ed8
     - 1207.7 s
     - 1207.7 s
   * - ``taskset -c 0,1 make -j2 lib``
     - b0e0ed8
     - 715 s
     - 1207.7 s in the bench above
   * - ``taskset -c 0,1 make bench`` (the pool of ``make lib``)
     - 50f2223
     - 231.2 s
     - 451.6 s
   * - ``taskset -c 0,1 make bench``, five corners
     - c1df76c
     - 601.5 s
     - 1196.7 s

Where the time went
-------------------

The levers were measured on single jobs of commit 50f2223, four at a time
on four cores, each pinned to one, in ``tclsh`` with ``kilmaj::char`` and,
where named, ``kilmaj::method::settings`` and ``hold_per_settle`` set
before the run. make bench was run before the change and after it, not
between levers.

- ``alterparam`` and ``reset`` gave way to ``alter`` on the sources and
  loads. The ``reset`` parsed the circuit again on every run, 35 ms to
  80 ms, against a transient of 4 ms to 400 ms. min3_1 at tt with the old
  settings (``reltol 1e-4`` alone, 50 ps, first hold of 0.2 ns) took 19.2 s
  for 503 transients, against 48.1 s for 503 in the bench of b0e0ed8, with
  every energy within 9e-6 pJ of b0e0ed8's Liberty and every delay and
  slew equal.
- One transient measures every output that the edge moves. fa_1 at tt went
  from 1310 transients to 803, because each COUT side state is also a SUM
  side state of the same input.
- A session serves every corner of its process. Reloading a deck into a
  running ngspice takes longer each time (6.9 s, 16.2 s, 27.8 s), and a
  cell idle in the deck costs its devices' evaluation (min3_1's transient
  took 220 ms beside an idle fa_1 and maj3_1, 37 ms alone), so a session
  does not serve several cells. Taking over the ss session for
  ss_n40C_1v60 saved one load of 5 s to 6 s in three of the nine jobs
  above.
- Longest first: the pool starts fa_1's three corners, and its two workers
  had 220.4 s and 231.1 s of jobs. ``make -j2 lib`` of b0e0ed8
  started fa_1 last and took 715 s for 1207.7 s of jobs, 111 s over half.
- ``reltol``: fa_1 at tt took 96.7 s at 2e-4 and 108.7 s at 1e-4. 2e-4
  passes the step check's own point, but it moved slowest-input slews
  (min3_1's B to Y rise at 1.5 ns by 2.8 ps, 1.3%; fa_1's B to COUT at
  1.5 ns by 0.6 ps), so a looser ``reltol`` must also agree with 1e-4 there,
  and every drawn cell keeps 1e-4 at these corners. A largest step of
  200 ps passed the delays too, but put min3_1's C to Y rise energy at
  60 fF 1.8% low, so it is not offered.
- The first hold follows the cell's own settling at the step check's
  point. fa_1 at tt ran 114 transients again with a doubled hold on
  b0e0ed8, and 2 now.

The transients of each job by phase are in its report. For fa_1 at
ss_n40C_1v60: 10 in the step check, 60 screening, 60 history checks,
704 in the sweep and 4 with a doubled hold; the sweep is 85.8 s of the
job's 115.3 s.

Liberty before and after
------------------------

``kilmaj::lib_moved`` compared the Liberty of b0e0ed8 with that of
50f2223. Of 7,056 delay and transition entries, one moved beyond 1% and
0.5 ps: maj3_1's A to X fall at ss (0.0531 ns, 0.5 fF), 239.9 ps before and
243.3 ps now. ``study/char_refine.tcl`` simulates an entry again at
``reltol=1e-5`` and a 1 ps step, every edge from DC, and gave 243.4 ps, so
the new entry is right. The largest other change of a delay or slew is
2.1 ps (fa_1's CIN to SUM rise at ss, 0.12 ns, 1.3 fF, 0.65%).

Of 3,528 energy entries, 1,226 moved beyond 1%. The largest move is
3.4 fJ (fa_1's A to SUM fall energy at tt, 0.28 ns, 0.5 fF: 48.4 fJ before,
51.8 fJ now, 52.6 fJ in the finer simulation). The longer first hold lets
each window settle further, and the finer simulation agreed better with
the new entry at every point checked: maj3_1's A to X fall at ss, 0.053 ns
and 0.5 fF (14.1, 15.8 and 15.9 fJ for before, now and finer), maj3_1's C
to X fall at ss_n40C_1v60, 0.12 ns and 0.5 fF (9.6, 11.3 and 11.4 fJ), and
min3_1's A to Y fall at tt, 0.01 ns and 0.5 fF (1.57, 1.80 and 2.09 fJ). Most of the others are fall energies of a few
femtojoules or less, and an entry takes the energy of the state with the
slowest delay, so states whose delays differ by less than a picosecond
can swap it.

Nineteen input capacitances moved by 1.0% to 1.9% (fa_1's A and CIN at every
corner, maj3_1's C fall capacitance at ss_n40C_1v60). A pin's capacitance is
the mean over every point of every side state run for it. fa_1's side
states that move both outputs were counted twice before (once for each
output's arcs) and once now; no finer simulation decides between the two
means.

Block flow
----------

``make bench-block`` times ``make block``: Yosys, the OpenROAD flow with 2
threads, Magic's GDS, LEF, flat DRC and extraction, and the supplies
check, for the whole block and then the datapath alone.
``taskset -c 0,1 make bench-block`` on commit c34f977 took 14.0 s for both,
with a 2-core ``.ci/run`` on two other cores beside it. Routing is a few
seconds of it (the detailed router's own count: 2 s of CPU for the whole
block).

Block bench
-----------

``make bench-adder4`` times ``kilmaj::block full``, ``signoff extract`` of
the block, one whole adder4_fault run at ss_n40C_1v60 (all 17 windows,
5 us each, one ngspice thread) and ``make block`` in a copy of the project
with the adder4_own_carry patch, as that fault's build runs it. On commit
e15878b, ``taskset -c 4,5 make bench-adder4`` (two cores; a 2-core
``.ci/run`` held cores 0 and 1, and other runs cores 6 and 7):

.. list-table::
   :header-rows: 1

   * - step
     - seconds
   * - kilmaj::block full
     - 7.4
   * - signoff extract adder4_tmr
     - 3.2
   * - adder4_fault at ss_n40C_1v60, 17 windows
     - 159.9 (sum_ok 1, carries_ok 1)
   * - make block of the own-carry copy (both variants)
     - 13.5

The other corners, ``taskset -c 4,5 tclsh tcl/kilmaj.tcl adder4_study
CORNER`` on the same commit, both at once: tt 107.5 s (100 ns windows),
ss 106.5 s (200 ns windows). The plan's stand-in of the kit's cells
predicted about 8 minutes a cold run; this block ripples ten times faster
(doc/block.rst), and its cold windows are 5 us rather than about 10 us.
A ``signoff run`` simulates the bench at the three corners for the
specification, and again at the three corners twice in the faults check
(on the clean copy and on the adder4_own_carry copy): nine runs, about
19 minutes of one core.

``make bench-logic`` times ``signoff run --only logic``, every cell and
the block at three corners: 224 s with ``taskset -c 4,5`` on commit
46b36e7, against 38 s for the logic check without the block in the 2-core
CI of c34f977. signoff gives no time per item.

With ERR
~~~~~~~~

ERR adds 51 cells to the block (ERR's mapped logic, its conb_1 and the
inv_2 driver) and a sixth lsup_1 and isolo_1, so the extracted block has
1228 devices against 713 before, and the bench samples ERR in every
window. On commit d5fa1a8, ``taskset -c 6,7 make bench-adder4`` (two
cores, with other work on the other cores):

.. list-table::
   :header-rows: 1

   * - step
     - seconds
   * - kilmaj::block full
     - 8.9
   * - signoff extract adder4_tmr
     - 3.1
   * - adder4_fault at ss_n40C_1v60, 18 windows
     - 154.2 (sum_ok 1, carries_ok 1, err_ok 1)
   * - make block of the own-carry copy (both variants)
     - 21.3

``signoff sim signoff/kilmaj.toml adder4_fault --corner CORNER`` on the
same commit gave err_ok 1 at every corner: tt 111 s (100 ns windows, with
another ngspice run on the second core), ss 91 s (200 ns windows, alone
on core 7) and ss_n40C_1v60 147 s (5 us windows, ``taskset -c 6,7``).

To price ERR alone, ``tclsh tcl/kilmaj.tcl adder4_study CORNER`` ran on
the block without ERR (713 devices, extracted from make block of the main
branch, with tcl/adder4.tcl of 0f0499b) and on the block with ERR
(d5fa1a8), each pinned to one core, two runs at a time:

.. list-table::
   :header-rows: 1

   * - corner
     - without ERR
     - with ERR
   * - tt
     - 47.6 s
     - 103.2 s
   * - ss
     - 48.1 s
     - 106.4 s
   * - ss_n40C_1v60
     - 75.5 s
     - 138.4 s

A set of the three corners takes 171 s without ERR and 348 s with it, 2.0
times as long for 1.7 times the devices. CI runs the set three times (the
specification, and the faults check on the clean and the adder4_own_carry
copies), so ERR adds about 530 s of one core, or about 270 s on two cores
if the runs share them evenly. This is an estimate from the runs above,
not a CI run.

``taskset -c 6,7 make bench-logic`` on d5fa1a8 took 262 s. The block now
has ten vectors (the two added ones make ERR rise and fall), and the
check also covers inv_2 and conb_1.

Whole CI
--------

Measured on clean clones with an empty HOME, ``CI=true bash .ci/run``; the
2-core runs pinned with ``taskset -c 0,1``.

.. list-table::
   :header-rows: 1

   * - commit
     - cells characterised
     - 8 cores
     - 2 cores
     - tally
   * - 9ad1a21
     - min3_1
     - 138 s
     - 207 s
     - 76 passed, 0 failed
   * - 7279e97 (8 cores), 702c7e1 (2 cores)
     - min3_1, maj3_1
     - 191 s
     - 359 s
     - 101 passed, 0 failed
   * - 4d54011 (8 cores), c7eeb2d (2 cores)
     - min3_1, maj3_1, fa_1
     - 667 s
     - 1184 s
     - 144 and 145 passed, 0 failed
   * - b0e0ed8, 2 cores on this machine
     - min3_1, maj3_1, fa_1
     -
     - 813 s
     - 146 passed, 0 failed
   * - 50f2223
     - min3_1, maj3_1, fa_1
     -
     - 372 s, of which char 228 s
     - 169 passed, 0 failed
   * - 9d0fc8e, five corners, both configurations
     - min3_1, maj3_1, fa_1
     -
     - 918 s, of which char 687 s
     - 194 passed, 0 failed
   * - 35bf40d, with lsup_1 and its bench
     - min3_1, maj3_1, fa_1, isolo_1, lsup_1
     -
     - 819 s, of which char 548 s
     - 226 passed, 0 failed, 1 listed miss
   * - 9ca47d0, with the fills and make prove
     - min3_1, maj3_1, fa_1, isolo_1, lsup_1
     -
     - 1013 s, of which char 640 s and make prove 1 s
     - 243 passed, 0 failed, 1 listed miss
   * - c34f977, with make block
     - min3_1, maj3_1, fa_1, isolo_1, lsup_1
     -
     - 1152 s, of which char 752 s and make block 15 s
     - 276 passed, 0 failed, 1 listed miss
   * - 216274e, the block's docs and its determinism test
     - min3_1, maj3_1, fa_1, isolo_1, lsup_1
     -
     - 1124 s, of which char 685 s and make block 16 s
     - 277 passed, 0 failed, 1 listed miss
   * - 46b36e7, with the block bench, its logic check and its fault
     - min3_1, maj3_1, fa_1, isolo_1, lsup_1
     -
     - 1856 s, of which char 691 s and make block 14 s; signoff's spec
       258 s, logic 379 s and faults 416 s
     - 302 passed, 0 failed, 1 listed miss
   * - 6c1e21f, the same with shared helpers, alone on two cores
     - min3_1, maj3_1, fa_1, isolo_1, lsup_1
     -
     - 1778 s, of which char 743 s and make block 13 s; signoff's spec
       249 s, logic 332 s and faults 370 s
     - 303 passed, 0 failed, 1 listed miss
   * - 0c6e8bc, lsup_1 redrawn, with the characteriser's quiet check, alone
       on two cores
     - min3_1, maj3_1, fa_1, isolo_1, lsup_1
     -
     - 2119 s, of which char 825 s and make block 16 s; signoff's spec
       346 s, logic 454 s and faults 425 s
     - 322 passed, 0 failed, 3 listed misses
   * - 2f35973, with inv_1 and buf_2 in the block, the sleep window that
       sees every clamp, the antenna check and the step check at every
       input transition, alone on two cores
     - min3_1, maj3_1, fa_1, isolo_1, lsup_1, inv_1, buf_2
     -
     - 1519 s, of which char 656 s, make prove 1 s and make block 14 s;
       signoff run of kilmaj about 540 s (spec 186 s, arcs 227 s, logic
       229 s and faults 310 s, side by side), of kilmaj_vddl 32 s, and the
       tcltest files about 240 s
     - 373 passed, 0 failed, 3 listed misses
   * - 5dff0c9, with the error flag ERR (51 more cells, 1228 devices in
       the block), inv_2 and conb_1, alone on two cores
     - min3_1, maj3_1, fa_1, isolo_1, lsup_1, inv_1, buf_2, inv_2, conb_1
     -
     - 1571 s, of which char 510 s, make prove 2 s and make block 18 s;
       signoff run of kilmaj about 766 s (spec 263 s, arcs 336 s, logic
       384 s and faults 381 s, side by side), of kilmaj_vddl about 35 s,
       and the tcltest files about 225 s
     - 444 passed, 0 failed, 3 listed misses
   * - 2c82c43, with make release-views, the datasheets and their tests,
       make sta's tests and the longer adder4_fault windows, alone on two
       cores
     - min3_1, maj3_1, fa_1, isolo_1, lsup_1, inv_1, buf_2, inv_2, conb_1
     -
     - 1138 s, of which char 360 s, make prove 1 s, make block 12 s and
       make release-views under a second; signoff run of kilmaj about
       500 s (spec 172 s, arcs 220 s, logic 252 s and faults 252 s, side by
       side), of kilmaj_vddl about 14 s, and the tcltest files about 234 s
     - 557 passed, 0 failed, 3 listed misses
   * - 3349cb3, lsup_1 with its glitch repair (20 devices, 17 sites) and
       the glitch sweep in its bench and in two faults, alone on two cores
     - min3_1, maj3_1, fa_1, isolo_1, lsup_1, inv_1, buf_2, inv_2, conb_1
     -
     - 5182 s, of which char 1366 s; signoff run of kilmaj: arcs 1168 s,
       logic 1353 s and faults 1447 s
     - 579 passed, 1 failed (devices-committed, fixed in 5fcac91), 3 listed
       misses
   * - a7a882e, lsup_1's timing caveat (documents only since 5fcac91),
       alone on two cores
     - min3_1, maj3_1, fa_1, isolo_1, lsup_1, inv_1, buf_2, inv_2, conb_1
     -
     - 3830 s, of which char 849 s (the pool 824 s), make prove 1 s and
       make block 25 s; signoff run of kilmaj 2466 s (spec 1020 s, arcs
       1160 s, logic 1432 s and faults 1033 s, side by side), of
       kilmaj_vddl 27 s, and the tcltest files 457 s
     - 580 passed, 0 failed, 3 listed misses
   * - ceeb352, adder4_fault at reltol 1e-3, alone on two cores
     - min3_1, maj3_1, fa_1, isolo_1, lsup_1, inv_1, buf_2, inv_2, conb_1
     -
     - 2061 s, of which char 573 s (the pool 562 s), make prove 1 s and
       make block 16 s; signoff run of kilmaj 1031 s (spec 302 s, arcs
       484 s, logic 599 s and faults 432 s, side by side), of kilmaj_vddl
       23 s, and the tcltest files 413 s
     - 580 passed, 0 failed, 3 listed misses
   * - bcf9a28, these budget rows on ceeb352 (documents only), alone on two
       cores
     - min3_1, maj3_1, fa_1, isolo_1, lsup_1, inv_1, buf_2, inv_2, conb_1
     -
     - 2231 s, of which char 558 s (the pool 545 s); signoff run of kilmaj
       1143 s (spec 324 s, arcs 540 s, logic 639 s and faults 503 s, side
       by side), of kilmaj_vddl 27 s, and the tcltest files 484 s
     - 580 passed, 0 failed, 3 listed misses

Every run up to 216274e ended SIGNOFF OPEN; from 46b36e7 to 6c1e21f both configurations ended SIGNOFF PASS, and 0c6e8bc and 2f35973 end kilmaj SIGNOFF OPEN on the locked row adder4_error_flag, listed until the error flag is built, with kilmaj_vddl SIGNOFF PASS; from 5dff0c9 on, with ERR built, both configurations end SIGNOFF PASS. The run of 2c82c43 was taken the same way, alone on the machine, and came out shorter than that of 5dff0c9 in every stage although it does more (char 360 s against 510 s, the spec rows 172 s against 263 s with longer windows); we have not found why the same work runs faster on this machine from one run to the next, so the longest of the runs up to 2c82c43 (1571 s) was the figure to budget by. The runs of 3349cb3, a7a882e and ceeb352 were taken the same way. a7a882e took 3830 s, over the 60 minutes of CI; its longest items were the block's bench (941 s in the spec rows) and the own-carry fault, which runs that bench again on a patched copy, one corner after the other (870 s). ceeb352 runs the bench at reltol 1e-3 (doc/block.rst gives the comparison with 1e-4: the same samples within 20 nV, and each corner's run 40% to 47% shorter on one core) and took 2061 s, but the machine was faster during it as well: its characterisation, the same work as a7a882e's, took 562 s against 824 s, so the two runs do not measure the saving alone. ceeb352's 2061 s is 57% of the 60 minutes; were every stage as much slower as a7a882e's characterisation (824 s against 562 s), it would be about 3020 s, 84%. No run of ceeb352 was made while the machine was as slow as during a7a882e's, and the 5182 s of 3349cb3 (char 1366 s) shows that the machine can be slower still, so the 60 minutes hold on the runs measured and are not shown to hold on every day. The run of 5dff0c9 was taken like that of 2f35973, on a clean clone of the branch that holds the error flag, alone on the machine; its characterisation came out shorter than 2f35973's although it has two more cells, which we have not traced, and its signoff run of kilmaj took about 230 s more, mostly the block's bench, logic check and fault copy with ERR. The run of 2f35973 was taken on a clean clone with an empty HOME, ``CI=true taskset -c 0,1 bash .ci/run``, with nothing else running on the machine; its sleep window adds an eighteenth window to adder4_fault, and its step check runs about three times as many step-check transients as before (fa_1 at tt 85 against 25). Up to c7eeb2d, characterising min3_1 and
maj3_1 at three corners was six jobs of about 70 s, and fa_1 added three
jobs of 390 s to 500 s, which on 8 cores ran side by side and set the
length of the characterisation stage, and on 2 cores added about 11
minutes. c7eeb2d differs from 4d54011 by one test. The 2-core runs of
b0e0ed8, 50f2223 and 9d0fc8e were taken on clean clones with an empty
HOME, with ``CI=true taskset -c 2,3 bash .ci/run``; ``make test`` now
prints the seconds of its characterisation step. The run of 50f2223 had
``taskset -c 0,1 make bench`` beside it on two other cores, and that of
9d0fc8e ``make compare`` on four others; those of 35bf40d and 9ca47d0 ran alone, those of c34f977 and 46b36e7 (``taskset -c 2,3``) and 216274e (``taskset -c 0,1``) beside ngspice, signoff and other CI runs on other cores, and that of 6c1e21f (``taskset -c 0,1``) alone. The block's bench, its logic check and its fault took CI from 1124 s (216274e) to 1778 s (6c1e21f) on two cores. From 9d0fc8e on, CI also signs
off signoff/kilmaj_vddl.toml. Sign-off runs lock (N/A in a clone without the lock beside
it), drc, abutment, lvs, pex, lef, original, logic, liberty, arcs, rebuilt
and the planted faults, and from c34f977 on the routed block; from
46b36e7 on, also the block's own drc, lvs, pex, lef and logic and its
adder4_fault bench at three corners. ``make compare`` is not part of CI.
