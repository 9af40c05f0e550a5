* celab_alarm_2 -- reference schematic (hand-written, kit CDL style)
* Sticky alarm, x2 drive: cross-coupled NAND2 pair, every device doubled.
* Q = !(SET_B & Q_N), Q_N = !(RESET_B & Q).
* Series stacks as drawn: input device next to the output, feedback device
* next to VSS (KLayout LVS does not swap series devices); each NAND's two
* stacks have their own middle node (net1a/net1b, net2a/net2b).
.SUBCKT celab_alarm_2 Q Q_N RESET_B SET_B VDD VSS
*.PININFO RESET_B:I SET_B:I Q:O Q_N:O VDD:B VSS:B
MP0a Q SET_B VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP0b Q SET_B VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP1a Q Q_N VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP1b Q Q_N VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP2a Q_N Q VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP2b Q_N Q VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP3a Q_N RESET_B VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP3b Q_N RESET_B VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MN0a Q SET_B net1a VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1a net1a Q_N VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN0b Q SET_B net1b VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1b net1b Q_N VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2a Q_N RESET_B net2a VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3a net2a Q VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2b Q_N RESET_B net2b VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3b net2b Q VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
