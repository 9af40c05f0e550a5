# celab_tap_1 — how the staff reference is drawn (staff notes; the assignment is README.md)

## What the cell is

A tap has no transistors. It ties the p-substrate to **VSS** (a ptap: P+ Activ
in pSD, contacted to the VSS rail) and the NWell to **VDD** (an ntap: N+ Activ
inside the NWell, contacted to the VDD rail). The kit's own cells each carry
these ties under their rails, so a row of kit cells needs no tap cell. A cell
drawn **without** ties (tapless: smaller, or with room used for devices) needs
tap cells in its row close enough that every P+ Activ in an NWell and every N+
Activ in the substrate is within reach of a tie: the latch-up rules

- **LU.a** max. space from any P+ Activ inside NWell to an nSD-NWell tie: 20.00 um
- **LU.b** max. space from any N+ Activ inside PWell to a pSD-PWell tie: 20.00 um

(rules PDF chapter 7.2; checked by the kit's `run_drc.py`).

| pin | direction | meaning |
|---|---|---|
| `VDD`, `VSS` | inout | rails (template); no signal pins |

## The cell on the template

- Width `T(tap_sites)` = 2 sites (0.96 um), height 3.78 um, boundary 189/4.
- `celab::util::begin celab_tap_1 2 1` draws it all: rails, NWell, tie
  strips (ptap Activ y -0.15..0.15 under VSS, ntap Activ y 3.63..3.93 under
  VDD), one tie contact per site centred on each rail at the kit's contact x.
- Why 2 sites and not 1: a 1-site tie strip makes a pSD shape of 0.62 x 0.36 um
  = 0.22 um2, below **pSD.k** (min. pSD area 0.25 um2). The kit's `sg13g2_fill_1`
  has the same strip and fails pSD.k when checked alone (measured); at 2 sites
  the strip is 0.40 um2.
- Why only the rail ties (an earlier version had tall tie columns): with tall
  columns two taps side by side failed **Act.b** and **pSD.b**, and taps in
  flipped rows failed **Cnt.b** and the **CntB** rules because the contacts sat
  off the rail centre line and merged with the mirrored row's. Centred, full
  width ties abut in every orientation.

## How it is graded

| check | command | result expected |
|---|---|---|
| kit DRC | `tclsh bin/celab drc celab_tap_1` | 0 errors |
| template | `tclsh bin/celab check celab_tap_1` | `CHECK celab_tap_1 2 pass` |
| abutment | `$PYTHON_EXE checks/abut.py celab_tap_1` | 0 errors with kit inv_1/nand2_1, rows N, FS, FN, S |
| tap reach | `$PYTHON_EXE checks/tap_reach.py` | the measured reach below |
| bench | `tclsh bin/celab bench celab_tap_1` | every line PASS |
| LVS | `tclsh bin/celab lvs celab_tap_1` | **checks nothing**, see below |

**LVS cannot prove a tap.** Magic extracts an empty subcircuit (`VDD VSS`, no
element); netgen reports "has no elements and/or nodes. Not checked"; KLayout's
run_lvs.py drops the empty circuit from its extracted netlist and reports
"Netlists don't match" against the two-pin reference `celab_tap_1.cdl`. Neither
result says anything about the layout. The tap is proven instead by the kit DRC
(alone, in the abutment array, and in the tap-reach rows where LU.a/LU.b run),
the template check, and the bench.

## Measured tap reach

Rows `celab_tap_1 | n x celab_tapless | celab_tap_1`, where `celab_tapless` is
`celab_decap_1` with its tie Activ and Cont removed (made in `build/tapreach/`
at run time; alone it fails LU.a and LU.b, so the rules do run on it), swept
with the kit DRC (`build/tap_reach.txt`):

| n tapless cells (1.44 um each) | tap-to-tap (nearest tie contact centres) | kit DRC |
|---|---|---|
| 27 | **39.36 um** | 0 errors |
| 28 | 40.80 um | 2 errors, LU.a |
| 29 | 42.24 um | 5 errors (LU.a 4, LU.b 1) |

**Place celab_tap_1 cells at most 39.36 um apart (tie contact to tie contact)**
in a row of tapless cells; measured with a 1.44 um step, so the true limit lies
between 39.36 and 40.80 um — consistent with 2 x 20 um (LU.a/LU.b) measured
from each tap. A tapless cell at the end of a row needs a tap within about half
that distance.

## Bench (what it shows, and what it cannot)

`tclsh bin/celab bench celab_tap_1` (ngspice on Magic extractions, typical corner):

- the tap alone extracts to **no element** between VDD and VSS (two separate nets;
  a short would merge them); a DC sweep of VDD 0..1.32 V draws **0 A** (measured,
  `tap_leak_pa=0`);
- in the row `tap | tapless | tap`, the tapless cell's NMOS body lands on VSS and
  its PMOS body (NWell) on VDD, tied only through the taps; the same tapless
  cell extracted alone has both bodies on nets of their own (the control);
- the row draws **256.829 pA** at 1.2 V, equal to `celab_decap_1` with its own
  ties (256.829 pA): the taps add no modelled path (bound: within 1%,
  `T(tap_leak_tol)`).

It **cannot** show the one real leakage path of a tap, the reverse-biased
NWell/p-substrate junction, nor the well and tie resistances: Magic does not
extract them and the kit's ngspice models have no diode for a plain NWell on the
substrate. Those stay unmeasured here.
