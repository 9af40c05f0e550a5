* celab_shield_1 -- reference schematic (hand-written, kit CDL style)
* Y = A XNOR B: NAND2 (A, B) -> N1, then OAI21 Y = !((A | B) & N1).
* Series stacks as drawn: NAND NMOS VSS-A-N2-B-N1 (A next to VSS);
* OAI NMOS Y-N1-N3-(A||B)-VSS; OAI PMOS VDD-A-P4-B-Y (B next to Y).
.SUBCKT celab_shield_1 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP0 N1 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 N1 B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 Y N1 VDD VDD sg13_lv_pmos m=1 w=1.01u l=130.00n ng=1
MP3 Y B P4 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP4 P4 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 N2 A VSS VSS sg13_lv_nmos m=1 w=730.00n l=130.00n ng=1
MN1 N1 B N2 VSS sg13_lv_nmos m=1 w=730.00n l=130.00n ng=1
MN2 Y N1 N3 VSS sg13_lv_nmos m=1 w=730.00n l=130.00n ng=1
MN3 N3 B VSS VSS sg13_lv_nmos m=1 w=730.00n l=130.00n ng=1
MN4 N3 A VSS VSS sg13_lv_nmos m=1 w=730.00n l=130.00n ng=1
.ENDS
