# celab_shield_1 beside sg13g2_xnor2_1

Measured by `tclsh bin/celab compare celab_shield_1` (tcl/celab/sim.tcl): ngspice on the lab cell's
Magic extraction with coupling C (`build/ext/celab_shield_1/celab_shield_1_pex.spice`) and on the kit's
`sg13g2_stdcell.spice` (schematic netlist, no wiring parasitics), same bench for both:
input slew 0.3294 ns 20-80% (linear ramp 0.549 ns 0-100%), load
0.0648 pF (kit Liberty index 3), delay 50%-50% (worst arc),
leakage = VDD x average VDD current over every static input state.

| | sites | um2 | corner | rise ns | fall ns | leakage pW |
|---|---|---|---|---|---|---|
| celab_shield_1 | 8 | 14.52 | mos_tt 1.20 V 25 C | 0.579 | 0.428 | 150.6 |
| celab_shield_1 | 8 | 14.52 | mos_ss 1.08 V 125 C | 0.847 | 0.638 | 861.5 |
| sg13g2_xnor2_1 | 8 | 14.52 | mos_tt 1.20 V 25 C | 0.532 | 0.425 | 144.6 |
| sg13g2_xnor2_1 | 8 | 14.52 | mos_ss 1.08 V 125 C | 0.778 | 0.634 | 842.3 |

Arcs (input -> output, output edge, ns):

| corner | lab | kit |
|---|---|---|
| typ | A->Y fall 0.428, A->Y rise 0.570, B->Y fall 0.421, B->Y rise 0.579 | A->Y fall 0.425, A->Y rise 0.526, B->Y fall 0.416, B->Y rise 0.532 |
| slow | A->Y fall 0.638, A->Y rise 0.846, B->Y fall 0.628, B->Y rise 0.847 | A->Y fall 0.634, A->Y rise 0.778, B->Y fall 0.619, B->Y rise 0.774 |
