# celab_rostage_4 beside sg13g2_nand2_2

Measured by `tclsh bin/celab compare celab_rostage_4` (tcl/celab/sim.tcl): ngspice on the lab cell's
Magic extraction with coupling C (`build/ext/celab_rostage_4/celab_rostage_4_pex.spice`) and on the kit's
`sg13g2_stdcell.spice` (schematic netlist, no wiring parasitics), same bench for both:
input slew 0.3294 ns 20-80% (linear ramp 0.549 ns 0-100%), load
0.0648 pF (kit Liberty index 3), delay 50%-50% (worst arc),
leakage = VDD x average VDD current over every static input state.

| | sites | um2 | corner | rise ns | fall ns | leakage pW |
|---|---|---|---|---|---|---|
| celab_rostage_4 | 10 | 18.14 | mos_tt 1.20 V 25 C | 0.188 | 0.208 | 234.3 |
| celab_rostage_4 | 10 | 18.14 | mos_ss 1.08 V 125 C | 0.244 | 0.280 | 1238.5 |
| sg13g2_nand2_2 | 6 | 10.89 | mos_tt 1.20 V 25 C | 0.244 | 0.284 | 115.9 |
| sg13g2_nand2_2 | 6 | 10.89 | mos_ss 1.08 V 125 C | 0.312 | 0.389 | 614.2 |

Arcs (input -> output, output edge, ns):

| corner | lab | kit |
|---|---|---|
| typ | A->Y fall 0.208, A->Y rise 0.179, EN->Y fall 0.205, EN->Y rise 0.188 | A->Y fall 0.284, A->Y rise 0.239, B->Y fall 0.277, B->Y rise 0.244 |
| slow | A->Y fall 0.275, A->Y rise 0.235, EN->Y fall 0.280, EN->Y rise 0.244 | A->Y fall 0.386, A->Y rise 0.306, B->Y fall 0.389, B->Y rise 0.312 |
