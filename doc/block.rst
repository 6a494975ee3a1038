The block's netlist
===================

block/adder4_tmr.v is the structural netlist of adder4_tmr, the library's
4-bit voted adder, and ``make prove`` proves it in Yosys before it is
placed. Placement, routing and the block's own bench come with the next
steps of the order of work.

Netlist
-------

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - domain
   * - A[3:0], B[3:0]
     - in, shared by the three chains
     - VDDL
   * - CI[2:0]
     - in, carry-in of chains a, b and c
     - VDDL
   * - SLEEP_B
     - in, low holds every output at 0
     - VPWR
   * - S[3:0], CO
     - out
     - VPWR
   * - VPWR, VDDL, VGND
     - supply (under ``USE_POWER_PINS``)
     -

.. list-table::
   :header-rows: 1

   * - instances
     - cell
     - count
   * - fa_a_I, fa_b_I, fa_c_I: bit I of each chain
     - fa_1
     - 12
   * - vc_K_I_voter: chain K's carry into bit I + 1, from the three
       chains' carries of bit I (bits 0 to 2, and chain a at bit 3, CO)
     - maj3_1
     - 10
   * - vs_1_voter to vs_3_voter: the sums of bits 1 to 3
     - maj3_1
     - 3
   * - vs_0_minority and vs_0_inverter: S[0]'s voter, a minority and a
       min3_1 with its inputs tied, until inv_1 is drawn
     - min3_1
     - 2
   * - s_I_shifter, co_shifter
     - lsup_1
     - 5
   * - s_I_clamp, co_clamp
     - isolo_1
     - 5

Every instance carries ``keep``, so that no pass merges the chains. The
datapath cells run on VDDL (their VPWR and VPB pins on VDDL); lsup_1 takes
VDDL as its input supply, and lsup_1 and isolo_1 run on VPWR. The net
names are those of the proof: c_K_I and s_K_I are chain K's COUT and SUM
of bit I, vc_K_I its voted carry, vs_I the voted sums.

Merged Liberty
--------------

Each per-cell Liberty file is a library named ``kilmaj__CORNER``, and
OpenSTA warns "library kilmaj__tt already exists" (STA-1140) for every file
after the first. ``kilmaj::merge_liberty CORNER`` writes one library of the
corner to build/merged/ from the committed cell files: one header, which
every file must share and which keeps VDDL's voltage_map, and every cell
group. A file of another corner, a second cell group in one file or an
unclosed group fails with the file's name. ``make release`` will reuse it.

make prove
----------

``make prove`` (kilmaj::prove, tcl/prove.tcl) runs one Yosys script:

1. The netlist against the merged tt Liberty: ``hierarchy -check`` (every
   cell and port exists) and ``check -assert`` (no undriven or multiply
   driven net).
2. The netlist with the cells' Verilog models under the harness
   block/adder4_prove.v, which ties the three carry-ins to one input ci and
   holds SLEEP_B high. ``sat`` proves that {CO, S} equals A + B + ci for
   every value of the nine inputs (all 512 combinations), and that each of
   the ten voted carries equals the true carry of its bit.
3. The same proof under each of the 48 single faults: one chain's COUT or
   SUM at one bit, disconnected from its fa_1 and tied to 0 or to 1.

Every proof is logged under its name, and the run fails on any Yosys error,
on any proof without Yosys's "SUCCESS" line, and on a proof missing from
the log. It took 0.57 s pinned to two cores (``time taskset -c 0,1 make
prove``, on the change that added it).

.. list-table::
   :header-rows: 1

   * - planted fault
     - patch of block/adder4_tmr.v
     - result of make prove
   * - adder4_upper_voter
     - S[2]'s voter wired maj(s_b, s_b, s_a)
     - caught: 2 of 49 proofs fail, s_b_2 stuck at 0 and at 1
   * - adder4_swapped_sums
     - S[1] and S[2] exchanged at their clamps
     - caught: 49 of 49 proofs fail, the clean one first
   * - tests/cases/adder4_missing_voter.v (a test case)
     - S[2]'s voter removed
     - fails before the proofs: ``Wire adder4_tmr.\vs_2 is used but has
       no driver``

The two faults are ``[[fault]]`` entries of signoff/kilmaj.toml with
``command = "make prove"``; ``signoff run`` found both ("the command
exited with 2 and printed 'proofs fail'").
