# views/ -- library views of the celab13 lab cells

Written by the tools, never by hand (CI regenerates and compares them byte for byte).
`make views` does it all in order: builds the cells, runs LVS, writes the LEF, the Liberty at
the six corners, `reports/compare*.md` and the datasheets; `bin/celab lib` stops with an
error naming the cell (and writes nothing) when a cell is not built, not LVS clean or has
no stateful description, so a library never loses a cell silently.

| file | made by | from |
|---|---|---|
| `celab13.lef` | `tclsh bin/celab lef` (tcl/celab/views.tcl, checks/gds_shapes.py, checks/antenna.py) | build/gds: pins on Metal1, Via1, Metal2; antenna areas |
| `celab13_<corner>.lib` | `tclsh bin/celab lib` (tcl/celab/char.tcl, charseq.tcl) | ngspice on build/ext/<cell>/<cell>_pex.spice |
| `celab13.cdl` | `tclsh bin/celab libviews` (tcl/celab/libviews.tcl) | every cells/<cell>/<cell>.cdl, unchanged, in cell-name order |
| `celab13.v` | `tclsh bin/celab libviews` | every cells/<cell>/<cell>.v, unchanged, in cell-name order |

Corners: the kit's six, with the kit's names and conditions, for every 1.2 V cell:
`typ_1p20V_25C`, `slow_1p08V_125C`, `fast_1p32V_m40C`, `typ_1p50V_25C`, `slow_1p35V_125C`,
`fast_1p65V_m40C` (mos_tt / mos_ss / mos_ff, supplies and temperatures in tech/celab.tcl);
the 3.3 V cell `celab_alarm_hv_1` has its own two, `typ_3p30V_25C` and `slow_3p00V_125C`.

Checks: `tests/views.test` (regenerate-and-compare at every corner, OpenSTA with the kit
Liberty of the same corner without warnings, OpenROAD with the kit tech and cell LEF,
`checks/lef_check.py` pins-on-GDS-shapes and antenna areas against the GDS, re-simulation
off the grid with the fine settings, damage tests), `tests/lib.test` (convergence against
a fine run, input capacitance calibrated on kit cells, tables monotone in load and no
negative delay, internal energy positive, OpenSTA arcs at default settings, dont_use in
synthesis, `bin/celab lib` refusing to drop a cell) and `tests/libviews.test` (celab13.cdl
and celab13.v regenerated into build/ equal these; Icarus compiles celab13.v with the kit's
Verilog; netgen reads celab13.cdl; damage tests).

## What changed in issue 12, and why

- **Converged tables.** The delay decks used a 0.2 ns step with ngspice's default tolerances:
  light-load transitions read 5 to 30 % high (up to 5x at 1 fF) and some delays were off by up
  to -48 % (celab_alarm_1 SET_B->Q_N) against a fine run. The step is now set by ngspice's
  truncation-error control across the edge being measured (`char_reltol` 3e-4, `char_trtol` 1,
  `char_chgtol` 1e-16 in tech/celab.tcl, each with its reason; the last because the extracted
  nodes hold 0.1 to 1 fF, below the default 1e-14 C, which left the control blind to them:
  with 1e-14 transitions were up to 10.8 % off) and bounded by `char_tstep` 1 ns between
  edges, where nothing is measured. The settings were chosen on 8 decks at typ, slow and
  fast (shield_1, rostage_1, alarm_1, arbstage_1, alarm_2, rostage_4, glitch_1) against a run
  at reltol 1e-4, trtol 0.25, 0.05 ns: i12m's 1e-4 / 1 / 0.2 ns was within 0.3 % / 0.5 % at
  1.0x; 3e-4 / 1 / 1 ns within 1.72 % (2 ps) / 1.08 % at 0.65 to 0.68x the CPU; reltol 1e-3
  (any trtol, any step) or trtol 2 went over 2 % on a transition (up to 3 %), and a 10 ps
  maximum step with the default tolerances cost 4.5x and was still 8 % off. `bin/celab conv`
  (tests/lib.test `lib-conv`) re-runs every arc of every cell with the fine settings (the
  maximum step / `char_fine_div` 4 and reltol `char_fine_reltol` 1e-4) and compares every
  table point: delay within 1 %, transition within 2 % (or 2 ps). The off-grid
  re-simulation (`bin/celab resim`, views.test) uses the same fine settings, not the table's,
  and checks every `when` group of a non-unate arc against its own side state as well as the
  unconditional worst one.
  The setup/hold and stateful leakage decks keep their old 0.2 ns step (`char_cons_tstep`,
  `char_leak_tstep`).
- **celab_mtrng_1 CLK->Q, a defined imbalance.** The latch's resolution from the
  equalised state is metastable; the extracted cell resolved either way from one grid point
  to the next (36 up, 13 down of 49 at typ) and its table mixed the two (1.7 to 35.8 % off a
  fine run, negative entries). Each of its two decks now injects `char_imb_na` 1000 nA into the
  latch node that drives Q (the gate net of Q's inverter, found in the extracted netlist),
  from the start of the CLK ramp: drawn to VSS (Q resolves to 1: cell_rise) or pushed from
  VDD (Q resolves to 0: cell_fall), so every point resolves one known way (an error if not).
  The benches' 300 nA (`sim_resolve_na`) does not outweigh the cell's own offset at
  fast_1p32V (6 of 49 points resolved against it) and 600 nA left the resolution time 9.5 to
  11.5 % off the fine run at slow CLK slews. Applied during equalisation the current moved Q
  off mid-rail before the edge; drawn to ground rather than to the rail that holds the node
  it read as static supply current (negative internal energy). At CLK slews of 0.6408 ns and
  above Q moves before CLK crosses 50 % (the equaliser opens near 75 % of VDD): negative
  delays, which the 50 % delay model cannot describe, so the tables stop at 0.3294 ns and
  that is CLK's `max_transition` (the mechanism of a clock slew a flop cannot follow).
- **Negative delays of combinational arcs.** At fast_1p65V_m40C a 2.5 ns input ramp into a
  NAND-type cell at 1 fF makes the output cross 50 % before the input does
  (celab_rostage_1/_2/_4 A->Y, celab_shield_2 B->Y when !A: -0.005 to -0.024 ns). Every table
  of every arc from such an input stops at the slew below (1.263 ns), which is the pin's
  `max_transition` at that corner (`cut_negative` in tcl/celab/char.tcl; a negative delay at
  or below the [3][3] reference slew is an error, never cut). The kit's sg13g2_nand2_1 writes
  0.02499 ns thrice at [4..6][0] of that corner (it looks floored).
- **Integration method and settle window** (i12m). The decks now integrate with Gear
  (`char_method`): with the trapezoidal rule the capacitor currents rang, so the supply-charge
  integrator and the static-current reading were noisy (celab_rostage_1 A->Y fall energy jumped
  between -0.0031 and +0.0015 pJ from one table point to the next; celab_mtrng_1's held state
  read +78 nA at typ and -150 nA at fast, and +-8 nA anywhere from 24 to 400 ns); with Gear the
  same deck's tables are smooth, delays move by less than 0.2 %, and the held state reads
  -0.1389 nA from 24 to 400 ns. The time after each edge grows with the load
  (`char_settle` 8 ns + `char_settle_load` 30 ns at the largest load): with 8 ns the slowest
  outputs (celab_shield_1 3.8 ns, celab_mtrng_1 6.1 ns 20-80 % at slow, 0.3 pF) were still
  moving at the reading, and the static current read there held the load's charging tail
  (energy -0.003 pJ at 0.3 pF).
- **Internal energy** is the kit's convention: the mean of the charge delivered by VDD and
  the charge taken by VSS over the edge (each less the static current), times VDD, less half
  the load's C.VDD^2 (`edge_energy` in tcl/celab/char.tcl; the cell's VSS and substrate are on
  a 0 V sense source in every delay deck). The same bench on kit cells beside the kit's
  Liberty, typ, 49 points per table (measured on branch i12m with this energy code, reltol 1e-4) (ratio ours/kit, min / median / max): inv_1 rise
  1.02/1.07/1.44, fall 0.94/1.03/1.52; xnor2_1 A rise 0.93/0.96/1.05, fall 1.08/1.12/1.24,
  B rise 0.96/1.00/1.12, fall 1.02/1.11/1.18; nand2_1 A rise 1.08/1.26/1.97, fall
  0.92/1.06/1.41, B rise 1.18/1.74/2.90, fall 0.79/0.85/1.00. The old reading (VDD charge
  only, less C.VDD^2 on a rise) gave nand2_1 A fall -0.00065 pJ at [0][0] (kit +0.00235):
  the input edge pushes charge back into VDD through the PMOS gate, so every falling output
  of a NAND-type cell read negative.
- **Leakage of celab_mtrng_1.** Its CLK-low state is now reached by a CLK fall (the latch
  resolves as in use) and read with Gear: 166.7 pW at typ (was 104911 pW, a metastable DC
  point, and negative at fast). The CLK-high state is the equalised latch, whose four
  inverters sit at mid-rail: 22.9 uW at typ is its real static current (crowbar), so the
  cell's average (`cell_leakage_power`) stays about 11.5 uW at typ; it is the cell's design,
  not a reading error.
- **Input capacitance** is the input charge over the input ramp only (the kit's convention);
  the charge that flows after it (Miller feedback while the output moves) is no longer counted.
  The same measurement on the kit's nand2_1 and xnor2_1 lands within 6 % of the kit's Liberty
  (tests/lib.test `lib-kitcap`; the old full-settle reading was 19 to 32 % high on nand2_1).
  A pin's value is the mean over the side-input states, as the kit's lies inside its
  capacitance_range.
- **`when` tables.** A non-unate arc (celab_shield_1's XNOR, celab_arbstage_1's select C) has one
  timing and one internal_power group per side-input state with its `when` and `sdf_cond`
  (positive or negative unate), then the worst of them without a condition, as the kit writes
  sg13g2_xnor2_1.
- **Stateful cells and OpenSTA.** celab_alarm_1, celab_arbiter_1 and celab_srpuf_1 (NAND pairs)
  have no state group any more: a latch group must name their inputs as preset / clear, and
  OpenSTA then turns every arc from those pins into a set/clear arc, keeps one edge and
  disables it unless `sta_preset_clear_arcs_enabled` is set (`report_checks -from B -to Q` of
  the arbiter found no path). Their arcs are plain combinational arcs (unate as measured) and
  OpenSTA times every specify arc of their Verilog models at its default settings
  (tests/lib.test `lib-sta-arcs-*`). The state lives in the Verilog model; the outputs have no
  `function`, so no synthesis tool can infer them.
- **dont_use.** Every cell that must never be picked for ordinary logic carries
  `dont_use : true`. The table (`dont_use` in tcl/celab/char.tcl) is by family, the name
  without its `_<drive>` suffix, so a new drive strength needs no entry: celab_glitch (canary
  flop), celab_srpuf, celab_arbstage (PUF), celab_mtrng (TRNG), celab_rostage (ring stages),
  celab_arbiter, celab_alarm, celab_alarm_hv, celab_tap, celab_decap, celab_antenna; a family
  not in the table is dont_use too. celab_shield (an XNOR) may be used.
  Yosys/ABC synthesis of tests/cases/synth/plain.v against the kit and lab Liberty uses none
  of them (without the attribute it took the canary flop and the ring stage). The lab block
  instantiates them by name, as before.
- **Antenna data.** Every input pin carries `ANTENNAMODEL OXIDE1` / `ANTENNAGATEAREA` (gate
  poly over Activ on its net), every output `ANTENNADIFFAREA` (source/drain Activ on its net),
  measured from build/gds by checks/antenna.py (KLayout LayoutToNetlist) and checked by
  checks/lef_check.py with its own net tracing (to 0.0001 um2, the LEF's precision; a pin
  with diffusion and no ANTENNADIFFAREA is an error: celab_antenna_1's input A carries its
  diode, 0.2809 um2). 24 ANTENNAGATEAREA and 21 ANTENNADIFFAREA in the 18 macros. The
  block's merged DRC runs the kit deck with `--antenna` (tests/flow.test flow-4.3).

## Stateful cells: how the Liberty describes them

The benches and logic descriptions are `seqspec` in `tcl/celab/charseq.tcl`; the numbers
come from ngspice on the Magic extraction like the combinational cells' (one ngspice
process per arc deck, the whole 7x7 grid swept inside it with `alter`; every grid point
starts from the deck's `.ic` state). The Verilog model of each cell is the truth followed.

| cell | state group | timing arcs (timing_type) | constraints |
|---|---|---|---|
| celab_alarm_1, celab_alarm_2, celab_alarm_hv_1 | none (issue 12: a latch group with preset/clear made OpenSTA disable the arcs; the state is in the Verilog model, the outputs have no `function`) | SET_B->Q, RESET_B->Q, RESET_B->Q_N, SET_B->Q_N combinational (unate as measured: the set/reset edges of the NAND pair) | none: no clock (no recovery/removal either) |
| celab_arbiter_1 | none, as the alarm | A->Q_N and B->Q combinational negative_unate (fall: the input rising while the other is low, i.e. winning the race; rise: the input falling), A->Q and B->Q_N combinational positive_unate (the release) | none: the race is a metastable decision, not a setup check |
| celab_srpuf_1 | none, as the alarm | RESET_B->Q, RESET_B->Q_N combinational negative_unate (RESET_B falling presets both) | none. The state after RESET_B rises is set by mismatch (model parameter INIT): not a timing arc, not a function of the inputs |
| celab_mtrng_1 | `ff (IQ,IQN)`, `clocked_on : "!CLK"`, `next_state : "1"` (the model's RESOLVE default; the bit is random in silicon) | CLK->Q falling_edge: Q starts at mid-rail (CLK high equalises); two decks, each with a defined imbalance (`char_imb_na` 1000 nA into the latch node that drives Q from the start of the CLK ramp: up, Q resolves to 1, gives cell_rise; down, to 0, gives cell_fall), delay from CLK 50 % to Q at the far slew threshold (80 % or 20 %), transition from halfway between 50 % and that threshold, scaled to 20-80 %; CLK `max_transition` 0.3294 ns at every corner (at 0.6408 ns Q moves before CLK crosses 50 %) | none (CLK high is equalisation, Q is mid-rail then: not described) |
| celab_glitch_1 | `ff (IQ,IQN)`, `clocked_on : "CLK"`, `next_state : "D"` (kit sg13g2_dfrbp_1 without reset) | CLK->Q rising_edge non_unate | D vs CLK: setup_rising and hold_rising, rise and fall constraint on the kit's CONSTRAINT_4x4 grid; no asynchronous input, so no recovery/removal |

Setup/hold (`cons_deck`): one ngspice process per {setup, hold} x {D rise, D fall}; per grid
point a reference run with the data edge `char_cons_hi` away from the clock gives the
clock->Q delay, then `char_cons_bisect` bisection runs between `char_cons_lo` and
`char_cons_hi` find the data-to-clock time at which Q still crosses 50 % by
(1 + `char_pushout`) x that delay and stays (a 10 % push-out criterion). A boundary at either
end of the bracket is an error, not a value. Load: index_2[3] of the delay grid.

Leakage of the stateful cells: every stable state of the state group (`when` over inputs
and outputs, kit style). Where Q is in the storage loop (the NAND pairs; celab_glitch_1
with CLK low) the outputs are set by `.ic` and the current is read `char_settle` after
release; celab_glitch_1 with CLK high is brought to its state by a capture (CLK rises with D
at the captured value, then D takes its state value) because `.ic` on Q does not set its
master (tried: the state flipped); celab_mtrng_1's Q is an inverter outside its latch, so
its CLK-low state is reached by a CLK fall (the latch resolves; with the trapezoidal rule the
current after it rang, with Gear it is steady; ngspice's DC point with CLK low was a
metastable latch, read +78 nA). Every reading checks that
the outputs hold the state's levels. celab_mtrng_1 with CLK high draws its equalising
crowbar current (tens of uA), which is its static current in that state and is in its
average.

Clock slews a cell cannot follow: when a clock->Q measurement finds no output edge at a
grid slew above the [3][3] reference point, the arc's tables stop at the slew below and the
clock pin's `max_transition` is that slew (`bin/celab lib` prints it). Seen on 2026-12-16:
celab_glitch_1 at fast_1p32V_m40C does not capture a 0 with a 1.263 ns CLK slew at
0.001 pF (the slave's old value is written back into the master through the open
transmission gate while CN falls slowly; at 2.5074 ns it captures), so its CLK
max_transition at that corner is 0.6408 ns. The generator-built celab_glitch_1 (branch
i11g) loses the 0 at 0.6408 ns already (max_transition 0.3294 once regenerated); the same
decks run with a 10 ps step instead of `char_tstep` (0.2 ns) capture 0 and 1 at every slew
and load, painted and generator-built: the lost edge comes from the time step
(cells/celab_glitch_1/reference.md). With the issue-12 step control (truncation error
across the edge, `char_reltol` 3e-4) the generator-built celab_glitch_1 captures 0 and 1 at
every CLK slew to 2.5074 ns at all six corners: its CLK `max_transition` is the grid's
2.5074 ns (regenerated 2026-12-16 on branch i12n after main's i11g merge), and its CLK->Q
tables agree with the fine run within 0.23 of their tolerance at every corner.
The mechanism now stops celab_mtrng_1's CLK tables (negative delays, above).

Input capacitance: input charge over an edge at grid point [3][3] as for the combinational
cells (D of celab_glitch_1: a data edge at `meas_slew`, far from the clock).
Internal power: per measured output edge, the mean of the VDD and VSS energy less half the
load's swing energy, as the combinational cells (celab_mtrng_1 resolves from mid-rail: less
C.VDD^2/4). Input edges that switch no output
(e.g. CLK falling on celab_glitch_1) have no internal_power table: the kit gives
those, this library does not yet. No min_pulse_width yet.

`bin/celab libcompare` does not run the stateful benches on the kit's flops and latches
(sg13g2_dfrbp_1, sg13g2_dlhq_1): their Q is an output buffer outside the storage loop, so
the decks' `.ic` on Q does not set their state (tried: Q went back to the stored value at
t = 0). Their "kit sim" rows are empty; the "kit lib" rows give the kit's own values.

## Regeneration time

Issue-12 settings as committed, all 18 cells, six 1.2 V corners and the two 3.3 V ones, every
deck afresh, `taskset -c 2,3,4`, 3 ngspice at once (CELAB_CHAR_JOBS=3), on a machine shared
with other sessions (load average 6 to 7), 2026-12-16:
`tclsh bin/celab lib -out build/r3`: 583.8 s wall, 1158 CPU-s (1140.0 user + 18.2 sys); an
earlier run of nearly the same decks (build/r2, before the last celab_mtrng_1 change) 628.4 s
wall, 1393 CPU-s. A third, independent regeneration (the one tests/lib.test made, beside two
other heavy runs on the same three cores) wrote eight files byte-equal to these (`cmp`).
Before issue 12 (main's settings, 0.2 ns step with default tolerances, 18 cells, three 1.2 V
corners and the two 3.3 V ones, the same three cores and conditions): 99.9 s wall, 248 CPU-s.
Per deck the issue-12 settings cost 0.65x of branch i12m's (reltol 1e-4, 0.2 ns maximum
step), measured side by side on the same decks (celab_arbstage_1 and celab_shield_2 at typ:
107 against 165 CPU-s); the rest of the growth is the three new corners and the converged
steps across every edge (a deck of celab_arbstage_1 is 24 transistors: 35 % of the CPU).
`tclsh bin/celab libcompare` at the six corners and `bin/celab datasheet`: see the main
README's run times.

## Tables against the monotonicity check (tests/lib.test lib-tables-*)

Every table of every corner rises with load and has no negative delay, and every internal
energy table of every corner is positive (lib-energy-*), except celab_mtrng_1's CLK->Q
rise_transition at 1 fF and CLK slews 0.174 / 0.3294 ns at five corners (a figure of
UNMET.md; its own tests lib-tables-<corner>-celab_mtrng_1 are skipped there). Negative
delays are stopped by `max_transition` (above): celab_mtrng_1 CLK at every corner,
celab_rostage_1/_2/_4 A and celab_shield_2 B at fast_1p65V_m40C.

## Convergence (bin/celab conv, tests/lib.test lib-conv)

reports/conv.md: every corner, every cell, arc and grid point, 0 points over tolerance;
the largest share of the tolerance used is 0.95 (celab_mtrng_1 rise_transition at
typ_1p50V_25C), 0.53 for the other cells. Worst table error against the fine run:

| corner | worst delay | worst transition |
|---|---|---|
| typ_1p20V_25C | 1.38 % (celab_mtrng_1; other cells 0.37 %) | 1.59 % (celab_mtrng_1; others 0.91 %) |
| slow_1p08V_125C | 0.87 % (celab_mtrng_1; others 0.42 %) | 1.45 % (celab_mtrng_1; others 0.90 %) |
| fast_1p32V_m40C | 2.18 % = 1.2 ps (celab_mtrng_1; others 0.34 %) | 1.56 % (celab_mtrng_1; others 0.81 %) |
| typ_1p50V_25C | 1.79 % = 1.1 ps (celab_mtrng_1; others 0.52 %) | 1.89 % (celab_mtrng_1; others 0.91 %) |
| slow_1p35V_125C | 1.18 % = 1.3 ps (celab_mtrng_1; others 0.42 %) | 1.26 % (celab_mtrng_1; others 1.10 %) |
| fast_1p65V_m40C | 2.15 % = 0.4 ps (the painted celab_glitch_1 at 1 fF, 2.5 ns CLK slew; generator-built: 1.37 % = 0.4 ps) | 1.77 % (celab_mtrng_1; others 1.06 %) |
| typ_3p30V_25C | 0.09 % | 0.29 % |
| slow_3p00V_125C | 0.10 % | 0.30 % |

All eight corners: 1536 CPU-s; one 1.2 V corner 200 to 282 CPU-s (40 decks). `make test`
runs typ_1p50V_25C, the corner closest to its tolerance.

`::celab::char::run_jobs` (before issue 12): with `exec ngspice > log` the job pipe ended at
once and the blocking close waited for jobs in start order, so a finished job kept its slot
(ps: 2 of 4 slots on finished leakage decks); the job shell now writes "done" when ngspice
ends (a sleep test: 5 jobs of 6,1,1,1,1 s on 2 slots took 8.8 s before, 6.1 s after).

## CI cost of issue 12 (measured 2026-12-16, this branch)

What issue 12 adds to `make test`, CPU-s measured on 3 cores of the shared machine: the
regeneration at 8 corners replaces main's at 5 (1158 to 1393 against 248: +910 to +1145),
tests/lib.test 266 (convergence at one corner about 200 to 280 of it), views.test's
re-simulation at 8 corners instead of 5 (views.test 53 in all), one more Yosys run in
orfs.test (6), the antenna table in the block's DRC (the whole one-process DRC of the block
with `--antenna`: 89 CPU-s). In all about 1200 to 1450 CPU-s: at the 1200 CPU-s budget or
up to a fifth over it; the spread is the machine's (the same decks measured 1.2x apart an
hour apart). A fresh-clone `.ci/run` of commit a2ab733 on 3 cores beside other heavy runs:
59 min 52 s wall, 6278 CPU-s, 986 passed, 5 failed (flow-4.3/4.6: the block's antenna DRC
with `--mp` 3 read as incomplete, fixed by main's one-process DRC merged since; orfs-4.damage:
the Liberty's own dont_use already kept the canary flop out, the test now says so and damages
both; damage.test's libdelay on celab_shield_1/_2: the re-simulation did not read `when`
tables, fixed).
After those fixes, on this branch (3 cores): flow.test 18 passed (the block's merged GDS
0 errors in the kit DRC with `--antenna`, one process, complete: run.log says "Completed
running Antenna checks."), orfs.test 9 passed, damage.test 149 passed, views.test 37
passed, lib.test 35 passed (5 skipped, named in UNMET.md). A whole `make test` was not run
again after them.
