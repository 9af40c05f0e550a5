* celab_decap_4 -- reference schematic (hand-written, kit CDL style)
* NMOS gate on VDD, PMOS gate on VSS; W = T(decap4_wn) / T(decap4_wp),
* L = gate length that 4 sites leave between the contact columns.
.SUBCKT celab_decap_4 VDD VSS
*.PININFO VDD:B VSS:B
MN0 VSS VDD VSS VSS sg13_lv_nmos m=1 w=420.00n l=1.00u ng=1
MP0 VDD VSS VDD VDD sg13_lv_pmos m=1 w=1.12u l=1.00u ng=1
.ENDS
