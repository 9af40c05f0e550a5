* celab_mtrng_1 -- reference schematic (hand-written, kit CDL style)
* Metastable latch TRNG bit: cross-coupled inverters on A/B, CLK-driven
* equalising transmission gate A<->B (NMOS on CLK, PMOS on CLK_N), Q = !A,
* dummy inverter on B (output QD unused) so A and B carry equal load.
.SUBCKT celab_mtrng_1 Q CLK VDD VSS
*.PININFO CLK:I Q:O VDD:B VSS:B
MN0 CLK_N CLK VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP0 CLK_N CLK VDD VDD sg13_lv_pmos m=1 w=700.00n l=130.00n ng=1
MN1 QD B VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP1 QD B VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN2 B A VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP2 B A VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN3 B CLK A VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
MP3 B CLK_N A VDD sg13_lv_pmos m=1 w=700.00n l=130.00n ng=1
MN4 A B VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP4 A B VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN5 Q A VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP5 Q A VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
.ENDS
