# celab_shield_2 beside sg13g2_xnor2_1

Measured by `tclsh bin/celab compare celab_shield_2` (tcl/celab/sim.tcl): ngspice on the lab cell's
Magic extraction with coupling C (`build/ext/celab_shield_2/celab_shield_2_pex.spice`) and on the kit's
`sg13g2_stdcell.spice` (schematic netlist, no wiring parasitics), same bench for both:
input slew 0.3294 ns 20-80% (linear ramp 0.549 ns 0-100%), load
0.0648 pF (kit Liberty index 3), delay 50%-50% (worst arc),
leakage = VDD x average VDD current over every static input state.

| | sites | um2 | corner | rise ns | fall ns | leakage pW |
|---|---|---|---|---|---|---|
| celab_shield_2 | 11 | 19.96 | mos_tt 1.20 V 25 C | 0.372 | 0.296 | 235.8 |
| celab_shield_2 | 11 | 19.96 | mos_ss 1.08 V 125 C | 0.521 | 0.419 | 1375.2 |
| sg13g2_xnor2_1 | 8 | 14.52 | mos_tt 1.20 V 25 C | 0.532 | 0.425 | 144.6 |
| sg13g2_xnor2_1 | 8 | 14.52 | mos_ss 1.08 V 125 C | 0.778 | 0.634 | 842.3 |

Arcs (input -> output, output edge, ns):

| corner | lab | kit |
|---|---|---|
| typ | A->Y fall 0.296, A->Y rise 0.363, B->Y fall 0.288, B->Y rise 0.372 | A->Y fall 0.425, A->Y rise 0.526, B->Y fall 0.416, B->Y rise 0.532 |
| slow | A->Y fall 0.419, A->Y rise 0.521, B->Y fall 0.408, B->Y rise 0.521 | A->Y fall 0.634, A->Y rise 0.778, B->Y fall 0.619, B->Y rise 0.774 |
