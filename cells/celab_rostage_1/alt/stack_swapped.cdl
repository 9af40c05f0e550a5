* celab_rostage_1 -- accepted alternative: the series NMOS stack in the other
* order (EN next to the output Y, A next to VSS). Same function; the kit's
* KLayout LVS compares series devices in order, so the lab lists both.
.SUBCKT celab_rostage_1 Y A EN VDD VSS
*.PININFO A:I EN:I Y:O VDD:B VSS:B
MP1 Y EN VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1 net1 A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN0 Y EN net1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
