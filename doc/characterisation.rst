Characterisation
================

``kilmaj::char CELL CORNERS`` characterises the netlist that
``signoff extract`` writes to ``build/extracted/CELL.spice``, because other
extractions differ by more than the re-simulation allows. A session is one
ngspice process in pipe mode that loads the cell with the models of one
process section of the combined library, once. It serves every corner of
that process (ss and ss_n40C_1v60 share one), which it sets with
``option temp`` and ``alter`` on the supplies. Every point is a set of
``alter`` commands on the input sources and loads and one transient. The
cell's pins and function come from ``char/CELL.tcl``, the corners and the
table index from ``tech/corners.tcl``.

A session serves one cell only. Loading a second deck into a running
ngspice 45 takes longer each time (6.9 s, 16.2 s and 27.8 s for three loads
of min3_1 and fa_1 in one process, ``remcirc`` between them), and a cell
that sits idle in the deck still costs its devices' evaluation (min3_1's
transient took 220 ms beside an idle fa_1 and maj3_1, 37 ms alone).
``alterparam`` is not used, because each one needs a ``reset``, which parses
the circuit again (35 ms to 80 ms a run).

Method
------

- Thresholds and driver are the kit's: 50% delay, 20% to 80% slew, and a
  straight input ramp whose full swing takes the transition over 0.6.
- Tables are 7 x 7 on the kit's index for a drive of 1 (0.01 ns to 1.5 ns,
  0.5 fF to 155.65 fF) at tt, ss and ss_n40C_1v60. The low corners keep the
  kit's loads and take a transition index of their own, seven points even
  in ratio from 0.2 ns to 40 ns at tt_025C_0v90 and from 2 ns to 2.5 us at
  ss_n40C_0v81, so that a cell driven by another reads its table. ``make
  index`` measures the slowest output transition of the low-domain cells
  at the last load and input (30.3 ns and 2.14 us, both min3_1's rise) and
  writes tech/index.tcl, which adds points where that lies past the end.
- Every input is characterised on its own. Each side state that lets it
  move the output is run at the four corners and the centre of the table.
  Every state that is slowest there in a delay or a slew, at any of the
  five points, is swept over the whole grid, and each table entry is the
  slowest swept state. The others are by construction no slower at the
  five points. The arcs carry no ``when``.
- An input that moves an output one way in some side states and the other
  way in others (A to SUM of fa_1) gives one ``non_unate`` arc. Its rise
  tables take the slowest rising output of every swept state, whether the
  input rose or fell, and its fall tables likewise.
- One transient measures every output that the input edge moves, and every
  output carries the load of the table point. The side states run for an
  input are those that move any output; each output's tables take the
  states chosen for it.
- One transient takes both edges of an input. The first edge starts from
  the DC operating point. At the five screening points the second edge is
  compared with the same edge run alone from DC, and a side state whose
  delay or slew differs by more than 1% or 0.5 ps is run as two single
  edges everywhere, so that every arc starts from a settled state.
- A probe on the first arc of each output, with 50 us after each edge,
  measures the cell's settling (delay plus three 20% to 80% slews) at the
  fastest input and at the lightest and the heaviest load. Its slowest
  settling at the lightest load over 2 ns, but not below 1, is the cell's
  scale at the corner: 1 at tt, ss and ss_n40C_1v60, 90 for min3_1 and 147
  for fa_1 at ss_n40C_0v81.
- The hold after each edge starts at twice the slowest settling that the
  step check saw at the fastest point, or 0.2 ns if that is more, plus
  100 kOhm times the load, or 1.25 times the settling that each farad added
  in the probe where that is more (63 MOhm for min3_1 at ss_n40C_0v81). It
  doubles, up to eight times, until every output is within 1% of its rail
  at the end of both windows. The output level at the end of each window
  is read before any delay or slew is measured, so an edge that is still
  moving is run again rather than measured. A point that never settles
  fails, with the cell, corner, point and the level where each output
  ended.
- The solver runs gear integration at ``trtol=0.15``. The step check picks
  ``reltol`` and the largest step: it tries reltol 1e-3, 5e-4, 2e-4, 1e-4,
  1e-5 and 1e-6 in turn, each at 50 ps times the cell's scale, at the
  fastest point of the first arc of each output, and takes the first whose
  delays and slews agree with a run at a tenth of the step (at most 5 ps
  times the scale) and at ``reltol=1e-4``, or the setting's own if finer.
  They must agree within 0.5 ps, or 0.1% of the edge's delay where that is
  more. A setting looser than 1e-4 must also agree within that bound with
  1e-4 at every input transition of the index, at the lightest load and
  on the first side state of every input, because the check's own point
  cannot show the error of a slower ramp (2e-4 moved a slowest-input slew
  of min3_1 by 2.8 ps). That error does not grow steadily with the
  transition, so the fastest and the slowest input alone are not enough.
  At ss the kit's inv_1 kept reltol 1e-3 within 0.5 ps of 1e-4 at 10 ps
  and 5 ns but was 6.95 ps off at 630 ps. Judging every transition took
  fa_1 at tt from 25 to 85 step-check runs (4.4 s to 9.3 s). If none passes,
  the step is halved, up to five times. The finest setting that any output
  needs serves the whole cell. A largest step over 50 ps is not tried at
  scale 1: at 200 ps the delays passed, but min3_1's energy at 60 fF came
  out 1.8% low. At tt, ss and ss_n40C_1v60 every drawn cell keeps 50 ps
  and 1e-4, except buf_2 at tt (2e-4) and lsup_1 at all three (1e-5); at
  the low corners the cells take 1e-5 or 1e-6 with a long step,
  which the check chooses because a fine reltol resolves each edge and
  lets the flat hold take long steps.
- Leakage is the power drawn from every source, supplies and inputs, at
  the DC operating point of each input state, at ngspice's default gmin.
  ``cell_leakage_power`` is their mean. Power under 1 fW is the operating
  point's rounding and is written as 0. conb_1 has all its junctions and
  channels at zero bias, and ngspice gives it some 1e-17 W of either
  sign, while the least leakage of any other cell's state is 0.66 pW.
- A cell's DC state must be the state that it reaches after real edges,
  because the leakage and the energy of every edge are taken from it. At
  every screening point each side state's edges are therefore run once
  more, both edges and the fall from DC, each held 50 us (or the
  screening run's own hold where that is longer). The current
  that the cell draws at the end of every window, counted from every
  source as the leakage is and referred to VPWR, must lie within 10 nA of
  the DC current of the same input state, or the corner fails with the
  pin, the state and both currents named. The characterisation's own
  windows are too short for this. min3_1's inner nodes charge through a
  device below threshold, so it still drew 159 nA at the end of its
  0.61 ns window after A fell at tt, and 17 nA at 4.9 ns. The first
  lsup_1, whose n1 is left near 0.76 V after A rises, draws 1.1 uA at
  50 us against 9 pA at DC.
- Internal energy of an edge is the energy from the supplies over its
  window, less the leakage over the window and the CV2 of every load that
  rises in it. An edge that switches two outputs (A to COUT and SUM of
  fa_1) is shared evenly between them, because STA adds the internal
  energy of every output that toggles.
- Pin capacitance is the charge that the input source delivers over its
  window divided by the swing, averaged over every point of every side
  state run for that input, once for each input edge.
- An input whose cell description gives it a supply of its own
  (``input_supply``: lsup_1's A on VDDL) swings to that supply's level at
  the corner, VDDL at the corner's ``vddl``: its ramps, its 50% delay
  threshold, its leakage states and its capacitance's swing. VDDL is then
  a pg_pin, A carries ``input_signal_level`` and ``related_power_pin``
  VDDL, and ``input_voltage_range`` runs from the stated minimum of
  char/lsup_1.tcl to the corner's VPWR. Every header at tt, ss and ss_n40C_1v60 maps VDDL to the
  corner's ``vddl``, so that the files of one corner keep one header.
- max_capacitance is the load at which the slowest output transition
  reaches the end of the transition index (linear between index points),
  and max_transition is then that end. A cell that never reaches it keeps
  the last load and its slowest transition.
- A cell without inputs (conb_1) has no arcs, so it has no step check, no
  table and no internal power. Its leakage has one state, written without
  ``when``. Each output is held at the other rail through a switch (1 ohm
  on, 1e15 ohm off), released, and its way back into each load of the
  index is measured as an output edge, 20% to 80%, in a run 20 times the
  index's last transition long. It must end within 1% of its rail, or the
  corner fails. max_capacitance and max_transition follow from those
  transitions by the rule above.

Functions are written in Liberty syntax and evaluated by Tcl's ``expr``.
Liberty binds ``^`` before ``&`` and ``expr`` the other way round, so a
function that mixes the two without parentheses is refused.

A corner that fails stops the run with the cell, corner, arc, side state
and point named, and leaves its Liberty untouched. Each corner's Liberty
is written aside and renamed once the corner has finished. A session that
dies between corners fails the next corner with its name. The session's
folder (``build/char/CELL/PROCESS/``) holds the deck and the session log,
and a report per corner (``CORNER.txt``) with the chosen setting, the step
check of each output, the swept and split side states, the window of
each input that lies furthest over its DC current, and the count and
seconds of transients by phase (step check, screening, history check,
quiet check, sweep, and runs again with a doubled hold).

``make lib`` runs every cell and corner in ``kilmaj::char_pool``, one
worker process per core (``JOBS``), fa_1's corners first. A worker keeps
its session while its next job is on the same cell and process, and works
in a folder of its own (``build/char/wN/``). Every job runs even when
another fails, and the failures are named together at the end.
``build/char/pool.txt`` records each job's worker and seconds, and the wall
time.

Views
-----

Every Liberty file is a whole library with the same header, so that a
release can merge the cell bodies of a corner. ``kilmaj::specify`` puts a
specify block into ``verilog/CELL.v``, with the entries at the centre of
the tt tables (0.1225 ns, 8.82 fF) as rise and fall delays.
