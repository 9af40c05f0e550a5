# celab_decap_4 — how the staff reference is drawn (staff notes; the assignment is README.md)

## What the cell is

The decap of `celab_decap_1` in the width of the kit's `sg13g2_decap_4`
(4 sites): an NMOS with its gate on **VDD** and source/drain on VSS, and a
PMOS with its gate on **VSS** and source/drain on VDD, both on, their gate
oxide the capacitor. The kit's cell: NMOS W 0.42 / PMOS W 1.00, L 1.0 um, one finger each.

| pin | direction | meaning |
|---|---|---|
| `VDD`, `VSS` | inout | rails (template) |

Devices (reference `celab_decap_4.cdl`): NMOS W = `T(decap4_wn)` 0.42 um, PMOS
W = `T(decap4_wp)` 1.12 um, L = 1.00 um, the gate length that
`T(decap4_sites)` = 4 sites leave between the two contact columns (the
generator is `celab_decap_1.tcl`'s, with its width and widths).

Why these widths: the NMOS leaks about 5 x the PMOS per um2 of gate. A bench
sweep of `celab_decap_4` (`tclsh bin/celab bench celab_decap_4` after changing
`T(decap4_wn)`/`T(decap4_wp)`, L 1.0 um) measured +143 pA for 0.32 um more NMOS
width and +26 pA for 0.32 um more PMOS width. With the x1 widths of
`celab_decap_1` (0.74 / 1.12) the cell had 1.37 x the kit's C per site but 1.46 x
its leakage per site (`celab_decap_4`; 1.65 x and 1.68 x for `celab_decap_8`),
over the bench bound `T(decap_max_leak_ratio)` 1.25. The PMOS keeps the widest
width its row holds (1.12, the NWell enclosure below it) and the NMOS takes the
kit decap's 0.42.

## Template reminder

- Width 4 sites (1.92 um), height 3.78 um, boundary 189/4; rails, NWell, pSD
  strips and ties from `celab::util::begin` (see `docs/lab0.md`).
- The generator is `celab_decap_4.tcl`; every number comes from `tech/celab.tcl`.

## How it is graded

| check | command | result expected |
|---|---|---|
| kit DRC | `tclsh bin/celab drc celab_decap_4` | 0 errors |
| LVS | `tclsh bin/celab lvs celab_decap_4` | KLayout and netgen both match |
| template | `tclsh bin/celab check celab_decap_4` | `CHECK celab_decap_4 4 pass` |
| grade | `tclsh bin/celab grade celab_decap_4 cells/celab_decap_4/celab_decap_4.tcl` | `pass` (DRC alone and abutted with kit inv_1/nand2_1, rows N, FS, FN, S) |
| bench | `tclsh bin/celab bench celab_decap_4` | the two bounds below |

## Measured (bench, typical corner: mos_tt, 1.20 V, 25 C)

`tclsh bin/celab bench celab_decap_4` runs ngspice on the Magic-extracted
netlist (`build/ext/celab_decap_4/celab_decap_4_pex.spice`, with coupling C)
and, in the same deck, on the kit's `sg13g2_decap_4` (libs.ref spice); the deck is
`::celab::bench::decap` in `tcl/celab/bench.tcl`, the one `celab_decap_1` uses.
C is the small-signal capacitance VDD-VSS at 1 MHz (`T(decap_f)`) on the 1.20 V
bias, C = |Im I(VDD)| / (2 pi f); leakage is the DC current from VDD at 1.20 V.

| cell | sites | C VDD-VSS | C per site | leakage at 1.20 V | leakage per site |
|---|---|---|---|---|---|
| celab_decap_4 (extracted) | 4 | 20.387 fF | **5.097 fF** | 339.57 pA | 84.9 pA |
| sg13g2_decap_4 (kit) | 4 | 17.921 fF | 4.480 fF | 329.67 pA | 82.4 pA |

- C per site is 1.14 x the kit's (bound: >= 0.9, `T(decap_min_ratio)`).
- Leakage per site is 1.03 x the kit's (bound: <= 1.25, `T(decap_max_leak_ratio)`).

## Status (measured in this worktree)

| step | command | result |
|---|---|---|
| build | `tclsh bin/celab build celab_decap_4` | built, 4 sites |
| DRC | `tclsh bin/celab drc celab_decap_4` | `DRC celab_decap_4 0` |
| LVS | `tclsh bin/celab lvs celab_decap_4` | `klayout=match netgen=match` (2 devices) |
| template | `tclsh bin/celab check celab_decap_4` | `CHECK celab_decap_4 4 pass` |
| grade | `tclsh bin/celab grade celab_decap_4 cells/celab_decap_4/celab_decap_4.tcl` | `GRADE celab_decap_4 pass sites=4 ref=4` (drc 0, abut 0, lvs match both, sim n/a: no logic) |
| bench | `tclsh bin/celab bench celab_decap_4` | PASS C per site 1.14 x, PASS leakage per site 1.03 x |
| cases | `tclsh bin/celab grade-all celab_decap_4 tests/cases/celab_decap_4` | larger: area; drc_spacing: drc M1.b; lvs_short: lvs; lvs_width: lvs |

Sites are read from the GDS boundaries (`checks/template_check.py --width`).
The figures are in `build/bench/celab_decap_4/result.txt` after a run.
