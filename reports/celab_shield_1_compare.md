# celab_shield_1 beside sg13g2_xnor2_1

Measured by `tclsh bin/celab compare celab_shield_1` (tcl/celab/sim.tcl): ngspice on the lab cell's
Magic extraction with coupling C (`build/ext/celab_shield_1/celab_shield_1_pex.spice`) and on the kit's
`sg13g2_stdcell.spice` (schematic netlist, no wiring parasitics), same bench for both:
input slew 0.3294 ns 20-80% (linear ramp 0.549 ns 0-100%), load
0.0648 pF (kit Liberty index 3), delay 50%-50% (worst arc),
leakage = VDD x average VDD current over every static input state.

| | sites | um2 | corner | rise ns | fall ns | leakage pW |
|---|---|---|---|---|---|---|
| celab_shield_1 | 8 | 14.52 | mos_tt 1.20 V 25 C | 0.536 | 0.430 | 154.3 |
| celab_shield_1 | 8 | 14.52 | mos_ss 1.08 V 125 C | 0.780 | 0.642 | 888.7 |
| sg13g2_xnor2_1 | 8 | 14.52 | mos_tt 1.20 V 25 C | 0.532 | 0.425 | 144.6 |
| sg13g2_xnor2_1 | 8 | 14.52 | mos_ss 1.08 V 125 C | 0.778 | 0.634 | 842.3 |

Arcs (input -> output, output edge, ns):

| corner | lab | kit |
|---|---|---|
| typ | A->Y fall 0.430, A->Y rise 0.527, B->Y fall 0.423, B->Y rise 0.536 | A->Y fall 0.425, A->Y rise 0.526, B->Y fall 0.416, B->Y rise 0.532 |
| slow | A->Y fall 0.642, A->Y rise 0.779, B->Y fall 0.630, B->Y rise 0.780 | A->Y fall 0.634, A->Y rise 0.778, B->Y fall 0.619, B->Y rise 0.774 |
