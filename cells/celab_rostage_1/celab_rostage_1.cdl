* celab_rostage_1 -- reference schematic (hand-written, kit CDL style)
* Ring-oscillator stage, x1: Y = !(EN & A). Series NMOS stack as drawn:
* MN0 (gate A) is next to the output Y, MN1 (gate EN) is next to VSS.
.SUBCKT celab_rostage_1 Y A EN VDD VSS
*.PININFO A:I EN:I Y:O VDD:B VSS:B
MP1 Y EN VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1 net1 EN VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN0 Y A net1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
