# celab_rostage_2 beside sg13g2_nand2_2

Measured by `tclsh bin/celab compare celab_rostage_2` (tcl/celab/sim.tcl): ngspice on the lab cell's
Magic extraction with coupling C (`build/ext/celab_rostage_2/celab_rostage_2_pex.spice`) and on the kit's
`sg13g2_stdcell.spice` (schematic netlist, no wiring parasitics), same bench for both:
input slew 0.3294 ns 20-80% (linear ramp 0.549 ns 0-100%), load
0.0648 pF (kit Liberty index 3), delay 50%-50% (worst arc),
leakage = VDD x average VDD current over every static input state.

| | sites | um2 | corner | rise ns | fall ns | leakage pW |
|---|---|---|---|---|---|---|
| celab_rostage_2 | 6 | 10.89 | mos_tt 1.20 V 25 C | 0.248 | 0.283 | 117.2 |
| celab_rostage_2 | 6 | 10.89 | mos_ss 1.08 V 125 C | 0.317 | 0.390 | 619.3 |
| sg13g2_nand2_2 | 6 | 10.89 | mos_tt 1.20 V 25 C | 0.244 | 0.284 | 115.9 |
| sg13g2_nand2_2 | 6 | 10.89 | mos_ss 1.08 V 125 C | 0.312 | 0.389 | 614.2 |

Arcs (input -> output, output edge, ns):

| corner | lab | kit |
|---|---|---|
| typ | A->Y fall 0.283, A->Y rise 0.242, EN->Y fall 0.278, EN->Y rise 0.248 | A->Y fall 0.284, A->Y rise 0.239, B->Y fall 0.277, B->Y rise 0.244 |
| slow | A->Y fall 0.384, A->Y rise 0.310, EN->Y fall 0.390, EN->Y rise 0.317 | A->Y fall 0.386, A->Y rise 0.306, B->Y fall 0.389, B->Y rise 0.312 |
