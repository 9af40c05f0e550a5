# Ring oscillator: 11 x celab_rostage_1 beside 11 x sg13g2_nand2_1

Measured by `tclsh bin/celab ring` (tcl/celab/sim.tcl). 11 NAND stages in a loop, each stage's
`A` (kit `A`) on the previous stage's output and `EN` (kit `B`) on one EN net
(odd number of inversions). Lab ring from the Magic extraction with coupling C; kit ring from
`sg13g2_stdcell.spice` (no wiring parasitics). EN rises at 1 ns, falls after 20.0 ns;
frequency over 5 periods in the second half of the enabled time; 'stops' = every stage output
above 0.8 VDD after EN falls.

| ring | corner | frequency MHz | swing V | oscillates | stops | ngspice s |
|---|---|---|---|---|---|---|
| celab_rostage_1 | mos_tt 1.20 V 25 C | 973 | 1.35 | yes | yes | 2.1 |
| celab_rostage_1 | mos_ss 1.08 V 125 C | 608 | 1.22 | yes | yes | 2.1 |
| sg13g2_nand2_1 | mos_tt 1.20 V 25 C | 1138 | 1.35 | yes | yes | 2.3 |
| sg13g2_nand2_1 | mos_ss 1.08 V 125 C | 710 | 1.22 | yes | yes | 1.9 |
