* celab_alarm_hv_1 -- reference schematic (hand-written, kit CDL style)
* Sticky alarm at 3.3 V: cross-coupled NAND2 pair of thick-oxide devices.
* Q = !(SET_B & Q_N), Q_N = !(RESET_B & Q).
* Series stacks as drawn: input device next to the output, feedback device
* next to the shared VSS column (KLayout LVS does not swap series devices).
.SUBCKT celab_alarm_hv_1 Q Q_N RESET_B SET_B VDD VSS
*.PININFO RESET_B:I SET_B:I Q:O Q_N:O VDD:B VSS:B
MP0 Q SET_B VDD VDD sg13_hv_pmos m=1 w=1.48u l=450.00n ng=1
MP1 Q Q_N VDD VDD sg13_hv_pmos m=1 w=1.48u l=450.00n ng=1
MP2 Q_N Q VDD VDD sg13_hv_pmos m=1 w=1.48u l=450.00n ng=1
MP3 Q_N RESET_B VDD VDD sg13_hv_pmos m=1 w=1.48u l=450.00n ng=1
MN0 Q SET_B net1 VSS sg13_hv_nmos m=1 w=740.00n l=450.00n ng=1
MN1 net1 Q_N VSS VSS sg13_hv_nmos m=1 w=740.00n l=450.00n ng=1
MN2 Q_N RESET_B net2 VSS sg13_hv_nmos m=1 w=740.00n l=450.00n ng=1
MN3 net2 Q VSS VSS sg13_hv_nmos m=1 w=740.00n l=450.00n ng=1
.ENDS
