# views/ -- library views of the celab13 lab cells

Written by the tools, never by hand (CI regenerates and compares them byte for byte):

| file | made by | from |
|---|---|---|
| `celab13.lef` | `tclsh bin/celab lef` (tcl/celab/views.tcl, checks/gds_shapes.py) | build/gds: pins on Metal1, Via1, Metal2 |
| `celab13_<corner>.lib` | `tclsh bin/celab lib` (tcl/celab/char.tcl) | ngspice on build/ext/<cell>/<cell>_pex.spice |
| `celab13.cdl` | `tclsh bin/celab libviews` (tcl/celab/libviews.tcl) | every cells/<cell>/<cell>.cdl, unchanged, in cell-name order |
| `celab13.v` | `tclsh bin/celab libviews` | every cells/<cell>/<cell>.v, unchanged, in cell-name order |

Checks: `tclsh tests/views.test` (regenerate-and-compare, OpenSTA with the kit Liberty,
OpenROAD with the kit tech and cell LEF, `checks/lef_check.py` pins-on-GDS-shapes for
Metal1/Via1/Metal2, re-simulation off the grid, damage tests).
`tclsh tests/libviews.test`: celab13.cdl and celab13.v regenerated into build/ equal
these; Icarus compiles celab13.v with the kit's Verilog; netgen reads celab13.cdl with no
complaint; every cell in both; damage tests (`bin/celab libviews-check` runs the two tool checks).

## State

Liberty: every lab cell that is built and LVS clean, the five stateful cells included
(celab_alarm_1, celab_arbiter_1, celab_glitch_1, celab_mtrng_1, celab_srpuf_1, beside
celab_arbstage_1, celab_decap_1, celab_rostage_1, celab_rostage_2, celab_shield_1,
celab_tap_1).

## Stateful cells: how the Liberty describes them

The benches and logic descriptions are `seqspec` in `tcl/celab/charseq.tcl`; the numbers
come from ngspice on the Magic extraction like the combinational cells' (one ngspice
process per arc deck, the whole 7x7 grid swept inside it with `alter`; every grid point
starts from the deck's `.ic` state). The Verilog model of each cell is the truth followed.

| cell | state group | timing arcs (timing_type) | constraints |
|---|---|---|---|
| celab_alarm_1 | `latch (IQ,IQN)`, `preset : "!SET_B"`, `clear : "!RESET_B"`, both active: Q = Q_N = 1 (`clear_preset_var1/2 : H`); `enable : "0"`, `data_in : "0"`: an SR latch loads no data (without enable/data_in OpenSTA reads the group, but OpenROAD's power report in the ORFS floorplan step crashed, signal 11 in `sta::Power::evalActivity`) | SET_B->Q preset, RESET_B->Q clear, RESET_B->Q_N preset, SET_B->Q_N clear (the kit's sg13g2_sdfbbp_1 set/reset arcs) | none: no clock (no recovery/removal either) |
| celab_arbiter_1 | as the alarm with `preset : "!B"`, `clear : "!A"` (same NAND pair), `enable : "0"` | A->Q_N and B->Q combinational negative_unate (fall: the input rising while the other is low, i.e. winning the race; rise: the input falling), A->Q clear, B->Q_N clear | none: the race is a metastable decision, not a setup check |
| celab_srpuf_1 | `latch (IQ,IQN)` with `preset` and `clear` both `"!RESET_B"`, both active: Q = Q_N = 1, `enable : "0"` | RESET_B->Q preset, RESET_B->Q_N preset | none. The state after RESET_B rises is set by mismatch (model parameter INIT): not a timing arc, not a function of the inputs |
| celab_mtrng_1 | `ff (IQ,IQN)`, `clocked_on : "!CLK"`, `next_state : "1"` (the model's RESOLVE default; in the characterisation decks the extracted cell resolves to 1 at more grid points than to 0 at every corner, e.g. 28 of 49 at typ on 2026-12-16, the rest to 0: the bit is random in silicon and near-balanced in the extraction) | CLK->Q falling_edge: Q starts at mid-rail (CLK high equalises) and resolves either way, so cell_rise and cell_fall are both the time from CLK 50 % to Q at the far slew threshold (80 % or 20 %, whichever it reaches) and the transition is measured from halfway between 50 % and that threshold, scaled to 20-80 % | none (CLK high is equalisation, Q is mid-rail then: not described) |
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
its CLK-low state is ngspice's DC point with CLK low (a resolved latch, bit not chosen; a
CLK fall before the reading was tried, its supply current had not settled 16 ns later). Every reading checks that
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
(cells/celab_glitch_1/reference.md).

Input capacitance: input charge over an edge at grid point [3][3] as for the combinational
cells (D of celab_glitch_1: a data edge at `meas_slew`, far from the clock).
Internal power: per measured output edge (supply energy less the load's C.VDD^2 on a rise;
celab_mtrng_1: less C.VDD^2/2 when it resolved up). Input edges that switch no output
(e.g. CLK falling on celab_glitch_1) have no internal_power table: the kit gives
those, this library does not yet. No min_pulse_width yet.

`bin/celab libcompare` does not run the stateful benches on the kit's flops and latches
(sg13g2_dfrbp_1, sg13g2_dlhq_1): their Q is an output buffer outside the storage loop, so
the decks' `.ic` on Q does not set their state (tried: Q went back to the stored value at
t = 0). Their "kit sim" rows are empty; the "kit lib" rows give the kit's own values.

## Regeneration time

All eleven cells, three corners (2026-12-16, 4 ngspice at once, machine shared with other
sessions): `time tclsh bin/celab lib -out build/full2` 107.7 s wall, 8.7 min user CPU, load
average 15.1 at the start; the same decks again (`build/full3`) 503 s wall, 25.3 min CPU at
load 18.1; inside `tests/views.test` (`tclsh tests/all.tcl views`, 19 passed, 0 failed)
45.0 s at load 6.6. The setup/hold decks of celab_glitch_1 (4 per corner, 16 points x 11 runs each)
are queued first, then the other stateful arcs, then the rest.
Earlier, six cells: 531 s wall, 1631 s user CPU, load average 10 to 20 from other jobs.

`::celab::char::run_jobs` fix (same run): with `exec ngspice > log` the job pipe ended at
once and the blocking close waited for jobs in start order, so a finished job kept its slot
(ps: 2 of 4 slots on finished leakage decks); the job shell now writes "done" when ngspice
ends (a sleep test: 5 jobs of 6,1,1,1,1 s on 2 slots took 8.8 s before, 6.1 s after).
