CI budget
=========

The plan allows 60 minutes for the whole of CI on 2 cores. The figures below
were measured on this machine (``nproc`` gives 8) on a clean clone of commit
b1d916b, with tap_1 and min3_1 as the only cells. The 2-core runs were
pinned with ``taskset -c 0,1``.

.. list-table::
   :header-rows: 1

   * - run
     - command
     - 8 cores
     - 2 cores
   * - sign-off
     - ``signoff run signoff/kilmaj.toml``
     - 8.4 s
     - 11.3 s
   * - whole CI
     - ``HOME=$(mktemp -d) CI=true bash .ci/run``
     - 17.1 s
     - 19.3 s

Both runs end SIGNOFF OPEN and ``36 passed, 0 failed``. Sign-off runs drc,
abutment, lvs, pex, lef, original, logic, rebuilt and one planted fault.
Liberty, arcs, the specification rows and the routed block are not run yet,
because nothing exists for them to judge.

Characterisation has not been measured, because the characteriser is not
written yet. ``make bench`` will measure it on fa_1, and its figures will
replace the estimate of the plan before the 8-minute line is trusted.
