* celab_rostage_4 -- accepted alternative: the series NMOS stack in the other
* order (the EN fingers next to the output Y, the A fingers next to VSS).
* Same function; the kit's KLayout LVS compares series devices in order.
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
MN1a net1 A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1b net1 A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1c net1 A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1d net1 A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN0a Y EN net1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN0b Y EN net1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN0c Y EN net1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN0d Y EN net1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
