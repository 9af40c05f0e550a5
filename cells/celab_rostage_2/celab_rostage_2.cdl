* celab_rostage_2 -- reference schematic (hand-written, kit CDL style)
* Ring-oscillator stage, double drive: Y = !(EN & A), two fingers per input.
* Series NMOS stack as drawn: the A fingers (MN0a/b) are next to the output Y,
* the EN fingers (MN1a/b) next to VSS; all four share the stack node net1.
* One line per finger (ng=1): the kit's LVS merges parallel fingers, netgen
* needs ng=1 lines.
.SUBCKT celab_rostage_2 Y A EN VDD VSS
*.PININFO A:I EN:I Y:O VDD:B VSS:B
MP1a Y EN VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1b Y EN VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP0a Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP0b Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1a net1 EN VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1b net1 EN VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN0a Y A net1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN0b Y A net1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
