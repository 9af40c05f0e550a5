# celab_decap_1 — how the staff reference is drawn (staff notes; the assignment is README.md)

## What the cell is

A decap stores charge between the rails next to switching logic. It has no
signal pins: an NMOS with its gate on **VDD** and source/drain on VSS, and a
PMOS with its gate on **VSS** and source/drain on VDD — both transistors are
on, and their gate oxide is the capacitor. This is the kit's decap structure
(`sg13g2_decap_4`: NMOS W 0.42 / PMOS W 1.00, L 1.0 um).

| pin | direction | meaning |
|---|---|---|
| `VDD`, `VSS` | inout | rails (template) |

Devices (reference `celab_decap_1.cdl`): NMOS W = `T(nmos_w)` 0.74 um, PMOS
W = `T(pmos_w)` 1.12 um, the template's x1 widths; L = 0.52 um, the gate length
that `T(decap_sites)` = 3 sites leave between the two contact columns.

## Template reminder

- Width 3 sites (1.44 um), height 3.78 um, boundary 189/4; rails, NWell, pSD
  strips and ties from `celab::util::begin` (see `docs/lab0.md`).
- The generator is `celab_decap_1.tcl`; every number comes from `tech/celab.tcl`.

## How it is graded

| check | command | result expected |
|---|---|---|
| kit DRC | `tclsh bin/celab drc celab_decap_1` | 0 errors |
| LVS | `tclsh bin/celab lvs celab_decap_1` | KLayout and netgen both match |
| template | `tclsh bin/celab check celab_decap_1` | `CHECK celab_decap_1 3 pass` |
| abutment | `$PYTHON_EXE checks/abut.py celab_decap_1` | 0 errors with kit inv_1/nand2_1, rows N, FS, FN, S |
| bench | `tclsh bin/celab bench celab_decap_1` | the two bounds below |

## Measured (bench, typical corner: mos_tt, 1.20 V, 25 C)

`tclsh bin/celab bench celab_decap_1` runs ngspice on the Magic-extracted
netlist (`build/ext/celab_decap_1/celab_decap_1_pex.spice`, with coupling C)
and, in the same deck, on the kit's `sg13g2_decap_4` (libs.ref spice). C is the
small-signal capacitance VDD-VSS at 1 MHz (`T(decap_f)`) on the 1.20 V bias,
C = |Im I(VDD)| / (2 pi f); leakage is the DC current from VDD at 1.20 V.

| cell | sites | C VDD-VSS | C per site | leakage at 1.20 V | leakage per site |
|---|---|---|---|---|---|
| celab_decap_1 (extracted) | 3 | 13.265 fF | **4.422 fF** | 256.83 pA | 85.6 pA |
| sg13g2_decap_4 (kit) | 4 | 17.921 fF | 4.480 fF | 329.67 pA | 82.4 pA |

- C per site is 0.99 x the kit's (bound: >= 0.9, `T(decap_min_ratio)`).
- Leakage per site is 1.04 x the kit's (bound: <= 1.25, `T(decap_max_leak_ratio)`).
- Cross-check: the kit decap_4's 329.67 pA x 1.20 V = 395.6 pW, the leakage
  power of sg13g2_decap_4 in the kit's typical Liberty.

Sites are read from the GDS boundaries (`checks/template_check.py --width`).
The figures are in `build/bench/celab_decap_1/result.txt` after a run.

## Drawn with the kit's device generators

Both devices are `magic::gencell sg13g2::sg13_lv_nmos` / `sg13_lv_pmos` with
`nf 1 l 0.52 viasrc 0 viadrn 0 viagate 0 topc 0 botc 0 doports 0` (W 0.74 and
1.12), placed by `celab::util::place` where the painted devices were. The
generator draws full contact columns on both sides; the gate pads sit on its
GatPoly end caps (NMOS pad right, just clear of the NMOS Activ; PMOS pad left,
under the PMOS), so the VSS strap to the left NMOS column runs under the left
PMOS column and the VDD strap above the right NMOS column. Sites: 3 before, 3
after (`bin/celab check`); bench C per site 4.422 fF with the generators
(4.408 fF painted), 0.99 x kit `sg13g2_decap_4`; leakage per site 1.04 x.
