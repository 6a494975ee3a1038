# kilmaj

kilmaj is a SKY130 standard-cell library for a triple-redundant, majority-voted
ripple-carry datapath that runs on a lowered supply (VDDL), with level shifters
and isolation cells at its boundary. The layouts are drawn in Magic (`mag/`),
the schematics are written apart from them (`cdl/`), and every other view is
made by Magic, netgen and ngspice runs driven from Tcl (`tcl/kilmaj.tcl`).

The cells sit on their own 3.33 um row with a 0.48 um site (`kilmaj`). Every
number of that template is in `tech/template.tcl`.

| cell | function | sites | status |
|---|---|---|---|
| min3_1 | Y = !(A&B \| A&C \| B&C) | 6 | drawn, DRC, LVS, LEF, Liberty at all five corners |
| maj3_1 | X = A&B \| A&C \| B&C | 8 | drawn, DRC, LVS, LEF, Liberty at all five corners |
| fa_1 | COUT = A&B \| A&CIN \| B&CIN, SUM = A^B^CIN | 26 | drawn, DRC, LVS, LEF, Liberty at all five corners |
| isolo_1 | X = A & SLEEP_B, isolation clamp | 5 | drawn, DRC, LVS, LEF, Liberty at tt, ss and ss_n40C_1v60 |
| lsup_1 | X = A, A referred to VDDL, X to VPWR; low-to-high current-mirror shifter | 17 | drawn, DRC, LVS, LEF, Liberty at tt, ss and ss_n40C_1v60 with VDDL at 0.9 V and 0.81 V, stated VDDL minima |
| inv_1 | Y = !A | 2 | drawn, DRC, LVS, LEF, Liberty at all five corners |
| buf_2 | X = A, twice inv_1's drive | 4 | drawn, DRC, LVS, LEF, Liberty at tt, ss and ss_n40C_1v60 |
| inv_2 | Y = !A, twice inv_1's drive | 3 | drawn, DRC, LVS, LEF, Liberty at all five corners |
| conb_1 | HI = 1, LO = 0, tie cell | 2 | drawn, DRC, LVS, LEF, Liberty at all five corners (no arcs) |
| tap_1 | ntap to VPWR, ptap to VGND | 1 | drawn, DRC, LVS, LEF |
| fill_1, fill_2 | rails, nwell and implants, no devices | 1, 2 | drawn, DRC, LVS, LEF (CORE SPACER) |

The block, adder4_tmr (`block/adder4_tmr.v`), is proved by `make prove`, placed
and routed in two supply domains by `make block`, which also checks its
antennas, and run on its extraction by the adder4_fault bench at every corner
(doc/block.rst). Its error flag ERR, 1 when the three chains disagree at any
bit, is written as RTL (`block/adder4_err.v`) and mapped by Yosys onto
min3_1, maj3_1, inv_1 and conb_1 (`tcl/synth.tcl`, `block/techmap.v`), which
is how the library serves synthesis today.

Everything that is not built or not met yet is listed in `signoff/pending`.

## Set-up and use

The machine needs the sky130A PDK under `$PDK_ROOT` (default `/opt/pdk`),
Magic, netgen, ngspice, KLayout, OpenROAD, tclsh with tcltest and tcllib,
GNU make and patch, and the `signoff` command.

```
make            # rebuilds the site LEF, every cell's LEF, Liberty and Verilog delays
make lib        # characterises every logic cell at every corner of both configurations into lib/
make index      # checks the low corners' transition index against the cells (tech/index.tcl)
make bench      # times make lib's characterisation and projects the release (doc/budget.rst)
make merged     # one Liberty library per corner in build/merged/, from the cell files
make prove      # the block's netlist against the merged Liberty, and its Yosys proof
make block      # the block placed and routed (block/flow.tcl), its GDS, LEF and schematic
make bench-block    # times make block (doc/budget.rst)
make bench-adder4   # times the block bench at ss_n40C_1v60 and the own-carry fault's make block
make bench-logic    # times signoff's logic check, the block's items with it
make adder4-ripple  # a study: the block's ripple delay at each corner
make lsup-sweep # lsup_1's stated VDDL minimum at each corner, 1 mV steps: char/lsup_1.tcl
make compare    # a study, not in CI: doc/compare.rst against the kit's own cells
make datasheets # doc/datasheets/, one sheet a cell, from the committed views
make lockstep   # the voters with all three inputs together at every corner: char/CELL_lockstep.txt
make cell-images    # each cell's layout drawn by KLayout into doc/img/cells/
make release-views  # the release's views in build/release/kilmaj/
make release    # the views, then signoff run --release on both configurations; cuts only when nothing stands
make test       # rebuilds into build/, signs off, runs the tcltest suite
```

The designer's steps, as typed in Magic:

```
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tcl/kilmaj.tcl
% kilmaj::build min3_1      ;# DRC between taps, extraction, GDS, lef/min3_1.lef
% kilmaj::lvs min3_1        ;# netgen against cdl/min3_1.cdl
```

Characterisation runs in Magic or in tclsh, on the netlist that
`signoff extract signoff/kilmaj.toml min3_1` writes to `build/extracted/`:

```
% kilmaj::char min3_1 {tt ss}     ;# lib/kilmaj__tt/min3_1.lib, lib/kilmaj__ss/min3_1.lib
% kilmaj::specify min3_1          ;# specify block of verilog/min3_1.v from the tt Liberty
```

The corners are those of `tech/corners.tcl`, which equal the locked ones:
tt, ss and ss_n40C_1v60 at 1.8 V and 1.6 V, and the low domain's
tt_025C_0v90 and ss_n40C_0v81 at 0.9 V and 0.81 V, whose own transition
index reaches 40 ns and 2.5 us.
An ngspice session in pipe mode loads the cell with one process section's
models once and serves every corner of that process. The cell's pins and
function come from `char/CELL.tcl`. `make lib` runs every cell and corner
in `kilmaj::char_pool`, one worker per core, fa_1 first.

`kilmaj::build CELL OUT`, `kilmaj::char CELL CORNERS OUT` and
`kilmaj::specify CELL tt OUT` write under `OUT/lef`, `OUT/lib` and
`OUT/verilog` instead of the committed folders. GDS, extracted netlists,
characterisation decks and reports always go to `build/`.

## Sign-off

The project needs the machine's `signoff` command, configured in
`signoff/kilmaj.toml` and, for the datapath's own supply,
`signoff/kilmaj_vddl.toml` (min3_1, maj3_1, fa_1, inv_1, inv_2, conb_1, tap_1,
fill_1 and fill_2 at 0.9 V and 0.81 V, the logic cells with the Verilog models of `verilog/vddl/`,
and the routed datapath). `make signoff` runs
`signoff run` on both, and only each one's last line decides. A library is signed off only when that line
reads SIGNOFF PASS. SIGNOFF OPEN means that every failing item is on the
pending list.

`signoff/kilmaj.limits.toml` and `signoff/kilmaj_vddl.limits.toml` are the
specification's part of the configurations. They are locked, and the
project keeps equal copies.

## Release

The shuttle team takes the library as a release, which `make release-views`
writes to `build/release/kilmaj/`:

| path | contents |
|---|---|
| `lef/kilmaj.lef` | the site and every cell |
| `lib/kilmaj__CORNER.lib` | one library a corner: the nine logic cells of `signoff/kilmaj.toml` at tt, ss and ss_n40C_1v60, the six of `signoff/kilmaj_vddl.toml` at tt_025C_0v90 and ss_n40C_0v81 |
| `verilog/kilmaj.v`, `verilog/kilmaj_vddl.v` | each configuration's models, with specify blocks |
| `cdl/kilmaj.cdl` | the schematics |
| `gds/kilmaj.gds` | every cell, written by Magic from `mag/` |
| `synth/` | the synthesis route and its README |
| `doc/datasheets/`, `doc/img/cells/` | the datasheets and the pictures of the cells |
| `MANIFEST` | every file and its size |

`make release` rebuilds the views into `build/`, routes the block, writes
the release and runs `signoff run --release` on both configurations. The
release is cut (`build/release/kilmaj-COMMIT.tar.gz`) only when both pass,
`signoff/pending` is empty and the working tree is committed. Until then it
prints every row that stands and exits non-zero. CI runs `make
release-views` and `tests/release.test`, never the cut.

In OpenROAD the kit's technology LEF is read first:

```
read_lef $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
read_lef build/release/kilmaj/lef/kilmaj.lef
read_liberty build/release/kilmaj/lib/kilmaj__tt.lib
```

Both configurations name their cells alike, so OpenSTA times each domain in
a run of its own: the datapath on VDDL with a low-domain library
(`kilmaj__tt_025C_0v90.lib`), the cells on VPWR with a 1.8 V one
(`kilmaj__tt.lib`); `make sta` does so for the routed block, the two runs
meeting at each lsup_1 input (doc/block.rst). Yosys maps a design with the release's own route, not
with `abc -liberty`: `read_liberty -lib` of any library, then `source
synth/kilmaj_synth.tcl` and `kilmaj_synth TOP` in `yosys -c`, as
`synth/README.md` in the release shows.

`tclsh tcl/kilmaj.tcl block full "" OUT build/release/kilmaj` runs make
block's flow on the release's LEF, tt Liberty and 1.8 V models instead of
`lef/`, `lib/` and `verilog/`.

## Comparison with the kit

`make compare` extracts the kit cells that ours stand beside (maj3_1, fa_1,
lpflow_isobufsrc_1, lpflow_lsbuf_lh_hl_isowell_tap_1, inv_1, buf_2, inv_2
and conb_1, with `signoff extract signoff/kitref.toml`), characterises them
and our maj3_1, fa_1, isolo_1, lsup_1, inv_1, buf_2, inv_2 and conb_1 on the
same grid taken from the kit cell's own index (5 x 5, the whole index and
more for the isobufsrc, inv_1 and inv_2, a load between each two for inv_2,
and for buf_2 the index of a drive of 2), runs `signoff run
signoff/kitref.toml` (our characterisation of the kit cells against the
kit's own tables), and writes `doc/compare.rst` with the kit's Liberty
beside both, each output of fa_1 (COUT, SUM) on its own rows. conb_1 has
no arcs, so it is compared on area and leakage alone. The kit's cells are
simulated only. `taskset -c 2,3 make -j2 compare` took 290 s on two cores
on commit 4d4b361, every study run again, and kitref ended SIGNOFF PASS;
and `COMPARE_OURS=maj3_1` narrows our side to maj3_1.

## Tests

`make test` is the test command. CI runs it through `.ci/run`, which installs
what is missing and checks that every tool answers first. It prints
`signoff/pending` and ends with a line `N passed, M failed`.
