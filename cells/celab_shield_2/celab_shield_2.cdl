* celab_shield_2 -- reference schematic (hand-written, kit CDL style)
* Y = A XNOR B, x2 drive: NAND2 (A, B) -> N1 (x1), then OAI21
* Y = !((A | B) & N1) with every device doubled.
* Series stacks as drawn: NAND NMOS VSS-A-N2-B-N1 (A next to VSS);
* OAI PMOS VDD-A-P4a-B-Y and VDD-A-P4b-B-Y (B next to Y); OAI NMOS Y-N1-N3-(A||B)-VSS.
.SUBCKT celab_shield_2 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP0 N1 A VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP1 N1 B VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP2a Y N1 VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP2b Y N1 VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP3a Y B P4a VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP4a P4a A VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP3b Y B P4b VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP4b P4b A VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MN0 N2 A VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN1 N1 B N2 VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN2a Y N1 N3 VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN2b Y N1 N3 VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN3a N3 B VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN3b N3 B VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN4a N3 A VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN4b N3 A VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
.ENDS
