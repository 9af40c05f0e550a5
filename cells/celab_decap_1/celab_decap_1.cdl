* celab_decap_1 -- reference schematic (hand-written, kit CDL style)
* NMOS gate on VDD, PMOS gate on VSS; W as the template's x1 devices,
* L = gate length that 3 sites leave between the contact columns.
.SUBCKT celab_decap_1 VDD VSS
*.PININFO VDD:B VSS:B
MN0 VSS VDD VSS VSS sg13_lv_nmos m=1 w=740.00n l=520.00n ng=1
MP0 VDD VSS VDD VDD sg13_lv_pmos m=1 w=1.12u l=520.00n ng=1
.ENDS
