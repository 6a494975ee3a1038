fill_1 and fill_2
=================

fill_1 and fill_2 fill the empty sites of a placed row, one and two sites
wide. They hold no device: the VGND and VPWR rails on li1 and met1 with
one mcon a site, the nwell from y = 1.57 um to 3.52 um across their whole
width, and nsdm below 1.57 um and psdm above, as the logic cells have them.
A logic cell ends its nwell flush with its sides and its outer pdiff is
0.135 um from them, so a cell beside an empty site breaks the well rules
(diff/tap.8, nwell.2a, nwell.4) that a fill keeps.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - layer
   * - VPWR, VGND
     - supply
     - met1 and li1 rails

Their LEF is CLASS CORE SPACER, and their schematic has the two ports and
nothing else, so LVS matches them on ports as it does tap_1. Both are
listed in signoff/kilmaj.toml and signoff/kilmaj_vddl.toml, so that the
abutment check sets them beside every cell.

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - ``kilmaj::build``, each between taps
     - DRC count 0
   * - build-row-fill (tests/build.test): tap_1, min3_1, fill_1, maj3_1,
       fill_2, isolo_1, fill_1, lsup_1, fill_2, fa_1, tap_1, in an N row and
       flipped above it
     - DRC count 0
   * - build-row-gap: the same row with an empty site in place of the
       first fill_1
     - DRC errors, as the test requires
   * - ``signoff run`` drc, lvs, lef and abutment, both configurations
     - pass
