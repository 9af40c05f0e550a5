# celab_alarm_hv_1 — how the staff reference is drawn (staff notes; the assignment is README.md)

## What the cell does

The sticky alarm latch of `celab_alarm_1` (same function, pins, model and
bench: `celab_alarm_hv_1.v` and `bench/celab_alarm_hv_1.seq` are copies of
alarm_1's under the new name) built from the kit's **thick-oxide** devices
`sg13_hv_nmos` / `sg13_hv_pmos` for a **3.3 V** supply, in a row template of
its own.

    Q = !(SET_B & Q_N)        Q_N = !(RESET_B & Q)

| SET_B | RESET_B | Q | Q_N | meaning |
|---|---|---|---|---|
| 0 | 1 | 1 | 0 | set: alarm raised |
| 1 | 0 | 0 | 1 | reset: alarm cleared |
| 1 | 1 | Q | Q_N | hold (sticky) |
| 0 | 0 | 1 | 1 | both low: Q = Q_N = 1; the input released last decides |

## The 3.3 V row template (tech/celab.tcl, section "celab_alarm_hv_1")

Read from SG13G2_os_layout_rules.pdf Rev 0.4 (text taken out of
/work/shared/reference/SG13G2_os_layout_rules.pdf with a few lines of
`python3` and zlib: no PDF tool is installed; the rule values agree with the
kit deck's `sg13g2_tech_default.json`): TGO.a 0.27 (ThickGateOx over Activ),
TGO.c 0.34, TGO.e/f 0.86, Gat.a3 0.45 (3.3 V NFET length), Gat.a4 0.40 (PFET),
Gat.b1 0.25, NW.c1/NW.d1/NW.e1/NW.f1 0.62 (the NWell rules inside
ThickGateOx), pSD.i1/pSD.j1 0.40 (pSD to a gate inside ThickGateOx).

Bottom to top, each value one line of tech/celab.tcl with its reason:

| y (um) | what | from |
|---|---|---|
| -0.42 | ThickGateOx bottom | ptap Activ -0.15 - TGO.a 0.27 |
| -0.22..0.22 | VSS rail (Metal1) | as the 1.2 V template |
| -0.15..0.15 | ptap Activ, pSD -0.18..0.18 | as the 1.2 V template |
| 0.58..1.32 | NMOS Activ (W 0.74) | pSD 0.18 + pSD.j1 0.40 |
| 1.94 | NWell bottom | NMOS top + NW.d1 0.62 |
| 2.16..4.44 | pSD over the PMOS | PMOS gate -/+ pSD.i1 0.40 |
| 2.56..4.04 | PMOS Activ (W 1.48) | NWell + NW.c1 0.62 |
| 4.47..4.77 | ntap Activ | pSD top + pSD.d1 0.03; 0.15 about VDD |
| 4.40..4.84 | VDD rail, centre 4.62 = **row height** | 11 Metal1 tracks of 0.42 |
| 5.04 | ThickGateOx top | ntap top + TGO.a 0.27 |
| 5.39 | NWell top | ntap top + NW.e1 0.62 |

Across: **site 0.48 um** (the Metal2 pitch, as the kit's CoreSite: a site
edge stays on a vertical routing track; no HV rule asks for another pitch),
NWell 0.62 past each cell edge (NW.e1 around the ntap that runs to the edge,
NW.c1 for the PMOS), ThickGateOx 0.27 past each edge (TGO.a over the tie
Activ), device Activ at least 0.105 um from the edge (half of Act.b). Rows
abut as the 1.2 V rows do (N, FS, FN, S sharing rails): the NWell and the
ThickGateOx of two rows that share a rail overlap and merge (TGO.e, NW.b).

The ThickGateOx is one rectangle, Magic's `MASKHINTS_THKOX` property set by
`celab::util::finish`; the ties are drawn as ordinary `psd`/`nsd` in Magic
(with the kit's `hvpsd`/`hvnsd` types Magic's own ThickGateOx generation
grew 0.86 um squares at the tie ends, out of the template strip; the tie
Activ lies inside the strip either way, so the kit's thick-oxide tie rules
NW.e1/NW.f1 apply to it).

## Layout (8 sites, 3.84 x 4.62 um = 17.74 um2)

Two strips from the kit's generators, `nf 4`, `conn_gates 0`, L 0.45 um:

    NMOS  Q | SET_B | n1 | Q_N | VSS | Q | n2 | RESET_B | Q_N     (sg13_hv_nmos, W 0.74)
    PMOS VDD| SET_B | Q  | Q_N | VDD | Q | Q_N | RESET_B | VDD    (sg13_hv_pmos, W 1.48)

The generator's strip is 3.62 um long (5 contact columns, 4 gates at a
0.83 um pitch), centred with 0.11 um to each edge. Each gate runs straight
from the NMOS to the PMOS. The 1.24 um band between them (NW.d1 + NW.c1) holds,
bottom to top: the input pads (0.30 x 0.30 um on gates 0 and 3, M1.d 0.09 um2),
the Q track (NMOS column 0, PMOS column 1, gate 2 contact), the Q_N track
(NMOS column 4, PMOS column 3, gate 1 contact; its contact top 2.41 is 0.15
below the PMOS, Cnt.e 0.14). Output pins on the NMOS output straps (0.21 x
0.30 um). All wiring Metal1, no Metal2.

## How a block places it

It does not abut the kit's 1.2 V rows (different row height, NWell and
ThickGateOx edges, and 3.3 V rails). A block puts it in **rows of its own
site** `celab_hv_site` (0.48 x 4.62, CLASS CORE, defined in the lab LEF):
a separate voltage area/region (OpenROAD `make_rows`/`initialize_floorplan
-additional_sites celab_hv_site` or a region with its own rows), with its own
3.3 V VDD and VSS straps, a gap of at least the well rules (NWell of
different potential: NW.b1 1.80 um) to the 1.2 V rows, and tap cells of the
same template where the cell's own ties do not reach (the cell has ties
under both rails, as the 1.2 V cells). Signals crossing the 1.2 V / 3.3 V
boundary need a **level shifter**: SET_B / RESET_B driven from the 1.2 V core
need an up-shifter (a 1.2 V high does not turn the 3.3 V PMOS off), and Q /
Q_N into the 1.2 V core a down-shifter (3.3 V on a thin gate oxide). The kit
has no level shifter standard cell (`sg13g2_stdcell` has none, `sg13g2_io`
only pad cells): a thick-oxide up/down shifter cell on this template is the
next cell such a block needs. Not done here.

## Measured status (this layout)

| check | command | result |
|---|---|---|
| sites | `tclsh bin/celab check celab_alarm_hv_1` | `CHECK celab_alarm_hv_1 8 pass` |
| kit DRC alone | `tclsh bin/celab drc celab_alarm_hv_1` | `DRC celab_alarm_hv_1 0` (main and maximal decks) |
| DRC in an array of itself | `$PYTHON_EXE checks/abut.py celab_alarm_hv_1` | `ABUT celab_alarm_hv_1 0` (4 x 4 cells, N, FS, FN, S rows) |
| LVS | `tclsh bin/celab lvs celab_alarm_hv_1` | `klayout=match netgen=match` (8 `sg13_hv_*` devices) |
| sim | `tclsh bin/celab sim celab_alarm_hv_1` | pass, typ (mos_tt 3.30 V 25 C) and slow (mos_ss 3.00 V 125 C), 18 sampled steps |
| grade | `tclsh bin/celab grade celab_alarm_hv_1 cells/celab_alarm_hv_1/celab_alarm_hv_1.tcl` | `GRADE celab_alarm_hv_1 pass sites=8 ref=8` |
| kit copy | `$PYTHON_EXE checks/xor_kit.py celab_alarm_hv_1` | differs (no kit cell fits its 4.62 um boundary) |

Liberty (`tclsh bin/celab lib -out DIR celab_alarm_hv_1`, DIR/celab13_typ_3p30V_25C.lib
and celab13_slow_3p00V_125C.lib), table point [3][3] (slew 0.3294 ns, load 0.0648 pF):

| corner | SET_B->Q rise | RESET_B->Q fall | RESET_B->Q_N rise | SET_B->Q_N fall | Cin SET_B / RESET_B | leakage |
|---|---|---|---|---|---|---|
| typ_3p30V_25C | 0.523 ns | 0.684 ns | 0.525 ns | 0.685 ns | 5.14 / 5.03 fF | 2.0 pW |
| slow_3p00V_125C | 0.750 ns | 1.010 ns | 0.750 ns | 1.011 ns | 4.91 / 4.84 fF | 147 pW |

Beside the 1.2 V `celab_alarm_1` (views/celab13_typ_1p20V_25C.lib, same
point): 0.344 / 0.441 ns, 3.40 fF, 167 pW, 6 sites x 3.78 um = 10.89 um2. The
thick-oxide latch is 1.63x the area and about 1.5x slower at its own
typical corner, and leaks about 80x less at 25 C.
Re-simulation off the grid (`tclsh bin/celab resim -lib DIR -corner
typ_3p30V_25C celab_alarm_hv_1`): SET_B->Q 0.508 ns against the table's
0.508, 0.0 %.

Broken answers (`tclsh tests/cases/make_cases.tcl celab_alarm_hv_1`, graded
with `tclsh bin/celab grade-all celab_alarm_hv_1 <folder>` and
`tclsh bin/celab grade ...`): each fails at the check and for the reason its
`.expect` names:

| case | what | fails at | reason seen |
|---|---|---|---|
| larger | one site wider | area | graded down: 9 sites, the reference has 8 |
| drc_spacing | two Metal1 shapes 0.09 um apart | drc | M1.b |
| nwell_space | N+ Activ 0.40 um below the NWell (meets 1.2 V NW.d 0.31) | drc | NW.d1 (0.62 inside ThickGateOx) |
| edge_metal | VDD Metal1 0.02 um from the edge | abut | M1.b beside the next cell (alone: clean) |
| lvs_short | VSS-VDD strap | lvs | VDD missing (shorted) |
| lvs_width | NMOS strip 0.10 um narrower | lvs | KLayout mismatch, netgen property errors |
| swap_set_reset | SET_B / RESET_B pads swapped | lvs | netlists don't match; bench: Q expected 0, got 3.300 V |
| pin_missing | SET_B without its label | template | missing SET_B |
| lv_device | NMOS strip from `sg13_lv_nmos` | build | refused: not allowed in this cell |
| gate_short | NMOS asked with l 0.40 | build | l "0.40" is not a number in 0.45..10 |

Files: `celab_alarm_hv_1.tcl` (generator), `celab_alarm_hv_1.cdl`,
`celab_alarm_hv_1.v`, `bench/celab_alarm_hv_1.seq`; broken answers in
`tests/cases/celab_alarm_hv_1/`.
