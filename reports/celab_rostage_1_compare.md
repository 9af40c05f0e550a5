# celab_rostage_1 beside sg13g2_nand2_1

Measured by `tclsh bin/celab compare celab_rostage_1` (tcl/celab/sim.tcl): ngspice on the lab cell's
Magic extraction with coupling C (`build/ext/celab_rostage_1/celab_rostage_1_pex.spice`) and on the kit's
`sg13g2_stdcell.spice` (schematic netlist, no wiring parasitics), same bench for both:
input slew 0.3294 ns 20-80% (linear ramp 0.549 ns 0-100%), load
0.0648 pF (kit Liberty index 3), delay 50%-50% (worst arc),
leakage = VDD x average VDD current over every static input state.

| | sites | um2 | corner | rise ns | fall ns | leakage pW |
|---|---|---|---|---|---|---|
| celab_rostage_1 | 4 | 7.26 | mos_tt 1.20 V 25 C | 0.340 | 0.417 | 58.6 |
| celab_rostage_1 | 4 | 7.26 | mos_ss 1.08 V 125 C | 0.458 | 0.610 | 309.7 |
| sg13g2_nand2_1 | 4 | 7.26 | mos_tt 1.20 V 25 C | 0.339 | 0.414 | 58.6 |
| sg13g2_nand2_1 | 4 | 7.26 | mos_ss 1.08 V 125 C | 0.457 | 0.609 | 309.8 |

Arcs (input -> output, output edge, ns):

| corner | lab | kit |
|---|---|---|
| typ | A->Y fall 0.417, A->Y rise 0.336, EN->Y fall 0.411, EN->Y rise 0.340 | A->Y fall 0.414, A->Y rise 0.334, B->Y fall 0.410, B->Y rise 0.339 |
| slow | A->Y fall 0.608, A->Y rise 0.453, EN->Y fall 0.610, EN->Y rise 0.458 | A->Y fall 0.604, A->Y rise 0.450, B->Y fall 0.609, B->Y rise 0.457 |
