# celab_antenna_1 — how the staff reference is drawn (staff notes; the assignment is README.md)

## What the cell is

An antenna diode for a router's antenna repair: one pin `A` and an N+ /
p-substrate diode from `A` to **VSS** (anode the substrate, cathode `A`). It
is the kit's `dantenna` device, the N diode of `sg13g2_antennanp` (which also
has a P diode from `A` to VDD). No logic: LEF class `CORE ANTENNACELL`, Liberty
`dont_touch`/`dont_use` as the kit's cell.

| pin | direction | meaning |
|---|---|---|
| `A` | input | the net to protect (N+ side of the diode) |
| `VDD`, `VSS` | inout | rails (template) |

Device (reference `celab_antenna_1.cdl`): `DD0 VSS A dantenna w=530n l=530n
a=280.9f p=2.12u` (kit CDL style; the kit's `DD1` is w = l = 780n).

## Drawn with the kit's device generator

`magic::gencell sg13g2::dantenna D0 w 0.53 l 0.53 nx 1 ny 1 doports 0 vias 0
ebc 0`, placed by `celab::util::place`. The generator draws the diode inside
its own P+ substrate ring (Act.b 0.21 + a contact 0.16 + 2 x 0.07 = 0.51 um a
side), so:

- the ring's outline is the cell less `T(antenna_edge)` 0.185 um each side
  (its pSD, 0.03 past its Activ, then stays half of pSD.b from the edge: with
  0.12 the abutment array had pSD.b between two such cells), from the
  template's ptap bottom up to pSD.b below the template's PMOS pSD strip
  (`T(psd_space)`, `T(dantenna_psd_enc)`; NW.f to the NWell is looser);
- the ring's bottom side lies on the template's tie row with `ebc 0` (no
  contacts of its own there): the generator's contacts on that row were not
  on the kit's 0.48 um grid and merged with a neighbour's tie contacts on a
  shared rail into contact bars (CntB.a1/CntB.b in the abutment array);
- the diode takes what is left, at most as long as wide (a taller one gets
  its Metal1 0.02 um inside the Activ at the bottom and M1.b to the rail):
  0.53 x 0.53 um in 4 sites. The grader's allowed `dantenna` parameters now
  include the generator's `elc erc etc ebc` (tcl/celab/grade.tcl).

Pin `A` is the diode's contact Metal1 (0.39 x 0.39 um, a Via1 fits); the
ring's Metal1 joins the VSS rail.

## Size

4 sites (1.92 x 3.78 um), `T(antenna_sites)`. The kit's `sg13g2_antennanp` is
3 sites with two diodes (N 0.6084 um2 + P 1.407 um2 = its ANTENNADIFFAREA
2.0154); with the generator's ring 3 sites would leave 0.18 um of diode
width, below the generator's 0.45 um minimum.

## LEF: ANTENNADIFFAREA

`variable antennadiff {A}` in the generator asks `tcl/celab/views.tcl` for
`ANTENNADIFFAREA <area> LAYER Metal1 ;` on `A`; the area is measured on the
GDS by `checks/antenna_diff.py` (Activ inside the kit's diode recognition
layer Recog.diode 99/31, joined to the pin's Metal1 by a Cont):
**0.2809 um2** (= 0.53 x 0.53, the CDL's a=, and KLayout LVS's extracted
A=0.2809p). `checks/lef_check.py` fails a LEF whose ANTENNADIFFAREA differs from
the GDS or that leaves it out on a pin with a diode (tried: 0.4 in place of
0.2809, and the line removed, each 1 error; tests/views.test
views-lef-antenna-damage).

## Measured

Bench (`tclsh bin/celab bench celab_antenna_1`, typical corner, the kit's
diode models `libs.tech/ngspice/models/diodes.lib`), beside `sg13g2_antennanp`:

| cell | diode um2 | forward at A = -0.6 V | reverse at A = 1.20 V | C of A at 0.6 V |
|---|---|---|---|---|
| celab_antenna_1 (extracted) | 0.2809 | 0.787 nA | 88.570 pA | 0.526 fF |
| sg13g2_antennanp (kit) | 0.6084 (N) | 1.367 nA | 88.572 pA | 1.659 fF |

- PASS forward current >= `T(antenna_min_fwd_ratio)` 0.9 x the kit's scaled
  by diode area (0.568 nA): the diode is there, the right way round.
- PASS reverse current <= the kit cell's. The reverse current of the kit's
  diode model is almost all its per-corner term (4 corners in both cells), so
  it hardly depends on the area.
- Liberty (`tclsh bin/celab lib -out build/lib13a celab_antenna_1`): pin `A`
  capacitance 0.000526 pF typ, 0.000715 slow, 0.000488 fast (the same AC
  measurement); leakage from VDD 0 pW (the diode's current is drawn from the
  net on `A`, not from VDD; the kit's Liberty gives antennanp 4.32 pW).

## Measured status (this layout, 4 sites)

| check | command | result |
|---|---|---|
| build | `tclsh bin/celab build celab_antenna_1` | built |
| kit DRC | `tclsh bin/celab drc celab_antenna_1` | `DRC celab_antenna_1 0` |
| LVS | `tclsh bin/celab lvs celab_antenna_1` | `klayout=match netgen=match` (1 diode) |
| template | `tclsh bin/celab check celab_antenna_1` | `CHECK celab_antenna_1 4 pass` |
| grade | `tclsh bin/celab grade celab_antenna_1 cells/celab_antenna_1/celab_antenna_1.tcl` | `GRADE celab_antenna_1 pass sites=4 ref=4` (drc 0, abut 0, lvs match both, sim n/a: no output) |
| bench | `tclsh bin/celab bench celab_antenna_1` | 2 PASS |
| cases | `tclsh bin/celab grade-all celab_antenna_1 tests/cases/celab_antenna_1` | larger: area; drc_spacing: drc M1.b; lvs_short: lvs; lvs_diode (diode 0.05 um shorter): lvs, both engines; pin_missing: template |
| as the diode of ORFS's antenna repair | `tclsh tests/all.tcl orfs_antenna` (`CELAB_DIODE=celab_antenna_1`, flow/README.md) | 4 antenna violations after global route, 4 `celab_antenna_1` inserted, 0 violations after repair, kit `run_drc.py --antenna --no_density` 0 errors; the same with the kit's `sg13g2_antennanp` |

Files: `celab_antenna_1.tcl` (generator), `celab_antenna_1.cdl` (reference
schematic), `celab_antenna_1.v` (model, no logic),
`bench/celab_antenna_1_bench.tcl` (diode bench).
