CI budget
=========

The plan allows 60 minutes for the whole of CI on 2 cores. The figures
below were measured on this machine (``nproc`` gives 8). The 2-core runs
were pinned with ``taskset -c 0,1``.

Characterisation
----------------

``make bench`` characterises every logic cell at every corner of
``signoff/kilmaj.toml``, one corner after the other, and writes
``build/bench/budget.txt``. The figures below are from
``taskset -c 0,1 make bench`` on commit 1165774, with min3_1 as the only
logic cell.

.. list-table::
   :header-rows: 1

   * - corner
     - seconds
     - transients
     - seconds a transient
   * - tt
     - 49.0
     - 503
     - 0.085
   * - ss
     - 54.8
     - 536
     - 0.088
   * - ss_n40C_1v60
     - 56.3
     - 558
     - 0.086

Each corner includes 7.2 s of model load on average. min3_1 has three arcs
of two side states each, so a corner fills 147 table points, about 0.33 s
a point with screening, the step check and the history check included.
Every side state of min3_1 turned out to be the slowest at one of the five
screening points in a delay or a slew, so all six were swept.

The bench projects the first release from these figures. It counts the side
states of every arc of the planned cells (36 in all, 18 of them in fa_1),
takes 88.7 transients a side state as measured, and scales the time of a
transient with the planned transistor count (0.0087 s a device). That gives
14.5 minutes on 2 cores for three corners, which breaks the characteriser's
8-minute line by 6.5 minutes. fa_1 alone is two thirds of it, and its
figure rests on the linear scaling until ``make bench`` measures fa_1 itself.

Three changes would close the gap, by this projection:

- Measure COUT and SUM of fa_1 in the same transient, since every input
  edge moves both. This halves fa_1's transients and brings the total to
  about 9.7 minutes.
- Load the models once per corner for all cells, instead of once per cell
  and corner, which saves about 1.4 minutes.
- Compare the second edge with the edge from DC at the centre point only,
  instead of at all five screening points, which saves about 6% of the
  transients.

Together these come to about 7.8 minutes. None is made yet.

Whole CI
--------

Measured on clean clones of commit 9ad1a21 with an empty HOME.

.. list-table::
   :header-rows: 1

   * - run
     - 8 cores
     - 2 cores
   * - ``CI=true bash .ci/run``
     - 138 s
     - 207 s

Both runs ended SIGNOFF OPEN and ``76 passed, 0 failed``. Characterising
min3_1 at three corners is about a minute of each. Sign-off runs lock (N/A
in a clone without the lock beside it), drc, abutment, lvs, pex, lef,
original, logic, liberty, arcs, rebuilt and one planted fault. The
specification rows and the routed block are open, because their parts are
not built yet.
