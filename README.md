# celab13 — graded layout labs for the IHP SG13G2 open kit

celab13 is a set of layout labs for a course on security standard cells. Each lab is
one cell that abuts the kit's `sg13g2_stdcell` rows: the staff reference is a Tcl
generator proc that draws it in Magic, the grader rebuilds a student's answer and
says `fail`, `pass` or `pass-smaller`.

| lab | cell | what it is |
|---|---|---|
| 0 | template | `tech/celab.tcl`: 3.78 um rows, 0.48 um sites, rails, wells, ties, pins |
| 1 | `celab_tap_1` | well and substrate tap |
| 2, 3 | `celab_rostage_1`, `celab_rostage_2` | NAND-enabled ring-oscillator stage, Y = !(EN & A) |
| 4 | `celab_arbstage_1` | arbiter-PUF switch (crossed 2:1 pair, challenge C) |
| 5 | `celab_arbiter_1` | SR arbiter, Q / Q_N |
| 6 | `celab_srpuf_1` | cross-coupled power-up bit, RESET_B |
| 7 | `celab_mtrng_1` | metastable latch TRNG, CLK-driven equaliser |
| 8 | `celab_shield_1` | shield compare, Y = A XNOR B |
| 9 | `celab_alarm_1` | sticky alarm latch, SET_B / RESET_B |
| 9b | `celab_glitch_1` | canary capture flop that fails first under a supply dip |
| 10 | `celab_decap_1` | decoupling capacitor |
| drives | `celab_rostage_4`, `celab_shield_2`, `celab_alarm_2` | ring stage x4, shield compare x2, alarm latch with a stronger Q / Q_N |
| fill | `celab_decap_4`, `celab_decap_8` | decaps in the kit's widths (4 and 7 sites) |
| antenna | `celab_antenna_1` | antenna diode on pin A (the kit's `dantenna` generator) |
| 3.3 V | `celab_alarm_hv_1` | the alarm latch in thick oxide (`sg13_hv_nmos/_pmos`), on its own 4.62 um row (`celab_hv_site`) |

Every lab cell has its handout, an assignment, in `cells/<cell>/README.md`, the staff notes
on how its reference is drawn in `cells/<cell>/reference.md`, and a generated datasheet in
`cells/<cell>/datasheet.md` (which includes those notes); the lab-0 handout is `docs/lab0.md` (generated from
`tech/celab.tcl` by `checks/lab0_doc.py`). Layout pictures are made into `build/png/`
by `checks/png.py` (KLayout), never committed.

## The two commands

```
make          # build every cell, run DRC, LVS, template check, simulation, grade the references, print the table
make test     # every check in tests/*.test; the last line is "N passed, N failed"
```

Both need only what this machine kind ships: Magic 8.3, netgen, KLayout 0.30 with
`$PYTHON_EXE` (the kit's `run_drc.py` / `run_lvs.py`), ngspice 45, xschem, Icarus, Yosys, OpenSTA,
OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`), and the kit in `$PDK_ROOT/ihp-sg13g2` (`PDK_ROOT` defaults to `/opt/pdk` in CI).
Nothing is installed by the project.

Everything generated goes to `build/` (ignored by git): `build/gds/<cell>.gds` (top cell
`<cell>`, boundary on prBoundary 189/4), `build/mag`, `build/ext` (Magic extraction),
`build/drc/<cell>`, `build/lvs/<cell>/{klayout,netgen}`, `build/result/<cell>.*` (one line per
check), `build/table.md` (the table `make` prints).

`make` prints one row per cell (sites, DRC, LVS in both engines, template check,
post-extraction simulation, grade of the staff reference) and a last line
`18 of 18 staff references grade pass`; it exits non-zero when a reference does not grade
`pass` and names it. The DRC of every cell is one batched kit run; then it checks `JOBS`
cells at once (default: `nproc`), each cell's steps in order. `make test` prints each test
file's tcltest summary, `== <file>: N passed, N failed, T s`, the total time, the list of
figures not yet met (`UNMET.md`), and last `N passed, N failed`. A skipped test counts as
failed unless a row of `UNMET.md` names it. Measured run times are in "Run times" below.

`UNMET.md` is the one list of figures the project has not met yet (what, target,
measured, where tested). `make release VERSION=x.y.z` tags the tree and refuses while
that list has a row.

## Single steps

```
tclsh bin/celab build <cell>        # or: make build/gds/<cell>.gds
make drc-<cell>                      # kit run_drc.py --no_density: "DRC <cell> <errors> <rules>"
make lvs-<cell>                      # kit run_lvs.py and Magic extraction + netgen
make check-<cell>                    # template check (checks/template_check.py)
make sim-<cell>                      # ngspice on the Magic-extracted netlist, typ and slow corners
tclsh bin/celab grade <cell> <file> [-out DIR]   # grade a student's .tcl, .mag or .gds
tclsh bin/celab grade-all <cell> <dir> [-out DIR] # a class: one file or one subfolder per
                                     # student; one batched DRC for all; DIR/summary.md and
                                     # summary.csv (student, grade, sites, failing check, reason);
                                     # default DIR: a new build/class/<cell>/<dir>-<date-time>
tclsh bin/celab drc-all              # every cell's kit DRC in one batched run
tclsh bin/celab class-timing [-n 40] # grade-all of a class against separate grades (reports/class_timing.md)
make release VERSION=x.y.z           # git tag, refused while UNMET.md has a row
tclsh bin/celab lef                  # views/celab13.lef from the built cells
tclsh bin/celab lib                  # views/celab13_<corner>.lib from ngspice on the extracted cells
                                     # (stops, naming the cell, when one is not built or not LVS clean)
tclsh bin/celab conv [-lib DIR] [-corners LIST]  # convergence: every table point against a fine run
tclsh bin/celab resim [-lib DIR] [-corner C]     # one arc per cell re-simulated off the grid (fine settings)
tclsh bin/celab libcompare -corner C # reports/compare_<C>.md: lab cells beside the kit's
tclsh bin/celab views-regen          # the Liberty regenerated once into build/views_regen (what the tests compare)
tclsh bin/celab libviews             # views/celab13.cdl and views/celab13.v from every cell's .cdl / .v
tclsh bin/celab schematic [-force]   # cells/<cell>/<cell>.sch/.sym (xschem, kit sg13g2_pr symbols) from the CDL
tclsh bin/celab xschem-lvs [cell]    # xschem's netlist of the schematic against the CDL (netgen, kit setup)
make views                           # lef, lib, libviews, schematic
make block                           # the 8x8 challenge-response block through OpenROAD-flow-scripts
tclsh bin/celab damage               # the damage table (build/damage.md)
tclsh bin/celab bits <cell>|all      # bit-behaviour reports (reports/bits_<cell>.md)
```

## What each check means

- **DRC**: the kit's KLayout deck, `run_drc.py --no_density --mp=1`, with no rule switched off
  (`--mp=1`: one process; with `os.cpu_count()` workers, its default, a batch on a 2-core
  machine cost 1.6x the CPU for the same markers, measured).
  0 errors alone and in the abutment array with kit cells. Many layouts are checked in
  one run (`checks/batchdrc.py`): each in its own slot, `T(batch_gap)` = 100 um apart
  (more than Padb.b 70 um, the largest distance a rule of the deck measures between
  shapes; the latch-up reach LU.a/LU.b is 20 um), every marker given back to its layout
  by the cell it is reported in. `tests/batch.test` shows per-layout counts, rules and
  marker places equal to separate runs for every reference and every DRC case.
- **LVS**: the kit's KLayout LVS (`run_lvs.py`) against the lab's hand-written `<cell>.cdl`,
  and Magic extraction compared by netgen with the kit's setup. A netgen topology match with
  property errors (a W or L outside the setup's tolerance) counts as a mismatch. KLayout does not swap series
  transistors: the CDL stack order must be the layout's.
- **template**: `checks/template_check.py` reads `tech/celab.tcl` and fails a cell whose height,
  width grid, rails, NWell/pSD edges, ties, pins or boundary leave the template.

- **sim**: ngspice on the Magic-extracted netlist with parasitic capacitance, typical
  (mos_tt 1.20 V 25 C) and slow (mos_ss 1.08 V 125 C) corners; every input vector and
  every single-input transition (combinational) or the cell's `bench/<cell>.seq`
  (stateful); the expected outputs come from Icarus running the cell's Verilog model.
- **grade**: `bin/celab grade` rebuilds a submission in `build/grade/` (or `-out DIR`)
  and runs named steps, each a proc in `tcl/celab/grade.tcl` that returns its row:
  intake, build (safe interpreter; kit cells refused by name and, by geometry, a copy of a
  kit cell: `checks/kitcopy.py`, eight orientations, per-layer XOR of Activ, GatPoly and
  Metal1 within `T(kitcopy_frac)`), template, drc (each error's rule, the deck's text and
  x,y), abut (the same beside kit cells, itself and its own copy mirrored left-right, left
  edge to left edge and right to right, as a placer flips cells, in N, FS, FN, S rows; a
  marker between placements is told on the placements of the cell it falls on, in the
  cell's own coordinates: `checks/abut.py --where`), lvs (against the
  reference CDL or a netlist the lab accepts in `cells/<cell>/alt/`; a failure names a pin
  that reaches no device, says when series devices are only in another order (one stack
  or several swapped), and runs the extracted layout through the
  bench to name the first wrong vector), sim, area; then `report.md` and a picture with a
  layer legend, pin labels and the DRC markers. Cells whose bit is decided by mismatch are
  simulated for what every correct answer does (`resolved`/`held` steps in their `.seq`:
  full swing, complementary, kept), not for the way one layout falls; a race gets two
  bench steps, the edge unsampled, then `resolved` (after one 3 ns step at mos_ss a
  balanced `celab_srpuf_1` pair was still at 0.217 to 0.230 V: measured).
  `tests/cases/` holds the broken and valid answers it must grade; the `indep_*` ones were
  written from the handouts only, without the staff generators (a second gencell of equal
  parameters, an odd-width pin pad, a pad near one edge, a pad without its contact, both
  latch stacks in the other order).
- **views**: LEF and Liberty regenerated from source must equal `views/`; OpenSTA and
  OpenROAD read them; one arc per cell re-simulated off the table grid within 10 %.
  `views/celab13.cdl` and `views/celab13.v` are assembled from the cells and compared the
  same way (Icarus compiles the Verilog with the kit's, netgen reads the CDL:
  `tests/libviews.test`). Every cell's xschem schematic, netlisted by xschem with the kit's
  rc, matches its CDL in netgen (`tests/xschem.test`). `flow/orfs.mk` adds the library to
  OpenROAD-flow-scripts' ihp-sg13g2 platform (LEF, Liberty per corner, GDS, DONT_USE for the
  security cells, tap and fill); `tests/orfs.test` routes a small design of its own with it
  to 0 kit DRC errors. With `CELAB_DIODE = celab_antenna_1` ORFS's antenna repair inserts
  the lab diode in place of the kit's `sg13g2_antennanp` (`flow/diode.tcl`);
  `tests/orfs_antenna.test` routes a design with four antenna violations both ways: 4 diodes
  of the expected cell each, 0 violations left, 0 errors in the kit's
  `run_drc.py --antenna --no_density` (flow/README.md). The 3.3 V cell has its own Liberty corners (`typ_3p30V_25C`,
  `slow_3p00V_125C`) and LEF site.
- **lib** (`tests/lib.test`, issue 12): every table point of the regenerated Liberty at one
  corner against a fine ngspice run (4x finer maximum step, reltol 1e-4: delay within 1 %,
  transition within 2 % or 2 ps; every corner with `bin/celab conv`, `reports/conv.md`);
  the input-capacitance reading calibrated on kit nand2_1 / xnor2_1 (within 10 % of the
  kit's Liberty); every table of every corner monotone in load with no negative delay, every
  internal energy positive; OpenSTA at default settings finds a path for every specify arc
  of every cell's Verilog; Yosys/ABC synthesis of plain flops, latches and logic against kit
  and lab Liberty uses no `dont_use` lab cell; `bin/celab lib` refuses to drop a cell. The
  LEF carries ANTENNAGATEAREA / ANTENNADIFFAREA measured from the layout (`checks/antenna.py`,
  checked by `checks/lef_check.py` in views.test) and the block's merged DRC runs the kit
  deck with `--antenna` (flow.test). views/README.md says what changed and why.
- **XOR** (`checks/xor_kit.py`, `checks/kitcopy.py`): no lab cell is a copy of a kit cell
  (every reference has a layer at 0.167 or more of XOR; the threshold is 0.05); a kit cell
  renamed, mirrored, rotated, with a box added, a shape moved by 5 nm or a via added is
  caught (`tests/xor.test`).
- **damage** (`tests/damage.test`): scripted damages of the real artefacts, each caught.

## Notes on tools and choices

- Transistors are the kit's device generators: a reference places them with
  `magic::gencell sg13g2::sg13_lv_nmos` / `sg13_lv_pmos` (`viasrc/viadrn/viagate 0`:
  the default Via1/Metal2 pads fail the Metal2 rules; multi-finger devices with
  `conn_gates 0` for series stacks, which do share diffusion; `diffcov` below 100 to
  shorten a contact column so a strap or a Via1-tall pin passes it) and
  `celab::util::place` puts them on the template; `celab::util::finish` flattens
  them into the cell, so the GDS and every check see one flat cell. The generator
  contacts every shared diffusion, so a stack's middle node carries a contact and
  Metal1 the wiring must keep clear of. Every reference with devices is built that way;
  none paints a transistor (`celab_glitch_1`, the last, measured 16 sites painted and
  15 generator-built, Metal1 only: its `reference.md`).
  The 3.3 V cell uses `sg13_hv_nmos` / `sg13_hv_pmos`, the antenna cell `dantenna`.
  Horizontal Metal2 is left in `celab_arbstage_1` (no Metal1-only wiring found
  within 19 sites) and `celab_srpuf_1` (Metal1-only variants fail NW.d by 0.01 um at
  the CDL's NMOS width and, at 0.73 um, the bench's slow-corner release step,
  measured) (`UNMET.md`). `celab_shield_1` is GatPoly and
  Metal1 only since issue 11: its inputs run on GatPoly runners under the NMOS
  and over the PMOS row, which narrow the devices under them (NMOS 0.73 um, the
  OAI's N1-gate PMOS 1.01 um; worst typ delay 0.536 ns against 0.535, measured).
- ngspice is built with OpenMP and sets two threads itself; libgomp's threads spin at
  their barriers, and with more runs than cores a spinning thread waits out whole time
  slices (measured: four glitch setup decks on 2 cores ran 6 CPU-minutes each against
  4.5 s alone). `tcl/celab/main.tcl` sets `OMP_THREAD_LIMIT=1` for every run (results
  identical to the last digit); `::celab::main::cores` asks `nproc` without it.
- The kit's `run_drc.py` runs its rule tables in separate processes and only logs a
  table whose process failed; its markers are then missing from the report. Every kit
  DRC run is checked complete (`checks/kitdrc.py incomplete`: every table logged its end):
  a cell's or a batch's run is run once more and then fails, the block's DRC fails.
- Fill cells go in before detailed routing (`flow/fill_before_route.tcl`, ORFS
  `PRE_DETAIL_ROUTE_TCL`): filled after routing, a decap (the kit's `sg13g2_decap_4`,
  Metal1 0.13 um from its edges, or `celab_decap_1`, 0.14 um) met a router via patch of
  a neighbour at the shared edge (M1.b in the block's DRC). The platform's own flow fills
  after routing: a note for the kit's flow, not waived here.
- Magic writes parasitic capacitors in a hash order that differs between builds;
  `bin/celab extract` sorts them so that one layout always gives one netlist (and one
  Liberty, which CI compares byte for byte).
- A cell without devices (the tap) extracts to an empty netlist: both LVS engines check
  nothing, and `bin/celab lvs` says `n/a(no-devices)` after checking that both extractions
  are empty. The tap is proven by DRC (LU.a/LU.b in a row, `checks/tap_reach.py`), the
  template check and its bench.
- The pSD strips of a cell are Magic's `MASKHINTS_PSD` property, set by `celab::util::finish`
  and saved in the `.mag`, so a reference's own `.mag` grades `pass` like its GDS. Magic
  8.3.629 saves that property empty when its values are given as one string; they are given
  as separate values.
- Every tool the mission names is on this machine kind; none is replaced.

## Layout

- `tech/celab.tcl` — the template: every dimension, one per line with its reason.
- `tcl/celab/` — the Tcl package: `util.tcl` (layout helpers run in Magic), `main.tcl`
  (`bin/celab` build, extract, DRC, LVS, table), `views.tcl` (LEF), and the grader,
  simulator and checks.
- `cells/<cell>/` — generator `<cell>.tcl`, reference schematic `<cell>.cdl`, Verilog model
  `<cell>.v`, `bench/`, the student handout `README.md` (the assignment) and the staff
  notes `reference.md`.
- `cells/<cell>/<cell>.sch`, `.sym` — xschem schematic and symbol (kit `sg13g2_pr` symbols), made
  from the CDL by `bin/celab schematic`.
- `views/` — `celab13.lef`, `celab13_<corner>.lib` (the kit's six corners at 1.20 and 1.50 V, and the 3.3 V cell's two),
  `celab13.cdl`, `celab13.v`: committed, regenerated and compared by `make test`.
- `flow/` — the block (Yosys techmap, ORFS config), `orfs.mk` (the library in ORFS's
  ihp-sg13g2 platform), `fill_before_route.tcl`, `diode.tcl` (the lab antenna diode).
- `checks/` — KLayout Python checks; `tests/` — tcltest files, `tests/cases/` broken and
  valid answers (and the small ORFS designs of `tests/orfs.test` and `tests/orfs_antenna.test`).

## Run times (measured on this machine kind)

The machine has 8 cores; each figure says what ran beside it. The CI figures are
`bash .ci/run` on a fresh clone of main (CI=true), as CI runs it, pinned with `taskset`.

| step | time | when measured |
|---|---|---|
| `.ci/run` on 2 cores (`taskset -c 6,7`, fresh clone, commit 0bb9b28: the tests of the final tree) | 56 min 28 s wall, 109 CPU-min; 1009 passed, 0 failed. Its first 13 min shared cores 6,7 with a 6-core CI run (pre-test phase 13 min against 10 in the run below); grade 1699 s, batch 741 s (batched/single 0.113) | 2026-12-17 00:42 |
| `.ci/run` on 6 cores (`taskset -c 0-5`, fresh clone, final commit 4ac50da) | 27 min 57 s wall, 115 CPU-min; 1009 passed, 0 failed | 2026-12-17 01:12, beside the 2-core run |
| `.ci/run` on 2 cores (`taskset -c 0,1`, fresh clone, commit 89dfb48: every merge of session 5, before the last four commits) | 54 min 5 s wall (3245 s; 10 min of it before the tests: build, LVS, the eight-corner Liberty regeneration), 104 CPU-min; 1008 passed, 1 failed (unmet-1.1, which leant on a row issue 12 met; fixed in 9604a98). Per file (two at a time, longest first): grade 1916 s, batch 778 s, flow 674 s, lab0 394 s, orfs_antenna 345 s, damage 226 s, lib 210 s, orfs 209 s, bits 74 s, views 38 s | 2026-12-16 23:56, beside the 4-core run (cores 2-5), `make` and `class-timing` (cores 6-7) |
| `.ci/run` on 4 cores (`taskset -c 2-5`, fresh clone, commit 89dfb48) | 29 min 52 s wall (1792 s), 106 CPU-min; 1008 passed, 1 failed (unmet-1.1, as above). Per file: grade 864 s, flow 512 s, batch 308 s, lab0 268 s, orfs 213 s, sim 207 s, orfs_antenna 202 s, damage 108 s, lib 95 s, bits 69 s, views 36 s | the same time, beside the 2-core run |
| `.ci/run` on 6 cores (`taskset -c 2-7`, fresh clone, commit 9604a98: unmet.test mended) | all 15 test files passed (per file: grade 604 s, flow 444 s, lab0 304 s, batch 271 s, orfs_antenna 250 s, orfs 136 s, damage 119 s) | 2026-12-17 00:29, beside the 2-core run |
| kit DRC per layout, batched against separate runs (`tests/batch.test`) | 1.5 s against 12.9 s CPU a layout: 0.113 (43 layouts run separately: 556 s CPU; 61 in one batch: 89 s); 0.125 (4 cores), 0.123 (6 cores); asserted below 0.25. Session 4: 0.105 and once 0.314 (2 cores), the row of `UNMET.md` | the 2-core CI run above |
| `grade-all` of a 40-submission class against 40 separate `grade` calls (`tclsh bin/celab class-timing`, `reports/class_timing.md`) | 277 s against 554 s wall, 481 against 1004 s CPU: 0.48 CPU, 0.50 wall; every submission graded alike | 2026-12-17 00:15, 2 cores (`taskset -c 6,7`) beside the CI runs |
| `make` from a fresh clone (build, one batched DRC, LVS, template, sim, grade of 18 cells) | 5 min 23 s wall (9.4 CPU-min); prints the table and `18 of 18 staff references grade pass` | 2026-12-17 00:02, 2 cores (`taskset -c 6,7`) beside the CI runs |
| `make views` (build, LVS, LEF, Liberty of 18 cells at the six kit corners and the 3.3 V cell's two, `celab13.cdl/.v`, schematics, compare reports, datasheets) | 6 min 51 s wall, 23.5 CPU-min | 2026-12-16 23:49, 8 cores, quiet |
| `tclsh bin/celab lib` (18 cells, eight corners, issue-12 settings, every deck afresh; what `views-regen` runs before the tests) | 584 s wall, 1158 CPU-s (another run: 628 s, 1393 CPU-s); the settings before issue 12, 3 + 2 corners: 100 s wall, 248 CPU-s | 2026-12-16 22:02, 3 cores, load 6 to 7 |
| `tests/lib.test` (convergence at typ_1p50V_25C afresh, kit-cap calibration, tables at 8 corners, OpenSTA arcs, Yosys dont_use) | 210 s wall in the 2-core CI run; 95 s in the 4-core run | as above |
| `tclsh bin/celab conv` (every corner, `reports/conv.md`) | 1536 CPU-s (200 to 282 per 1.2 V corner) | 2026-12-16 22:10-22:43, 3 cores, beside other runs |
| `make block` (Yosys, ORFS place and route, merged DRC with `--antenna` and LVS, OpenSTA at 3 corners) | `tests/flow.test` 674 s (2-core CI), 512 s (4-core CI) | as above |

`make test` runs two test files at a time (`CELAB_TEST_JOBS`, default 2); inside a file the
runs are spread over `nproc` processes.
