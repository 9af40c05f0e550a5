* celab_rostage_4 -- reference schematic (hand-written, kit CDL style)
* Ring-oscillator stage, x4 drive: Y = !(EN & A), four fingers per input.
* Series NMOS stack as drawn: the A fingers (MN0a..d) are next to the output Y,
* the EN fingers (MN1a..d) next to VSS; all eight share the stack node net1.
* One line per finger (ng=1): the kit's LVS merges parallel fingers, netgen
* needs ng=1 lines.
.SUBCKT celab_rostage_4 Y A EN VDD VSS
*.PININFO A:I EN:I Y:O VDD:B VSS:B
MP1a Y EN VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1b Y EN VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1c Y EN VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1d Y EN VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP0a Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP0b Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP0c Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP0d Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1a net1 EN VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1b net1 EN VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1c net1 EN VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1d net1 EN VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN0a Y A net1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN0b Y A net1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN0c Y A net1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN0d Y A net1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
