* celab_arbiter_1 -- reference schematic (hand-written, kit CDL style)
* SR arbiter: cross-coupled NAND2 pair. Q_N = !(A & Q), Q = !(B & Q_N).
* Series stacks as drawn: input device next to the output, feedback device
* next to the shared VSS column (KLayout LVS does not swap series devices).
.SUBCKT celab_arbiter_1 Q Q_N A B VDD VSS
*.PININFO A:I B:I Q:O Q_N:O VDD:B VSS:B
MP0 Q_N A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 Q_N Q VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 Q Q_N VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 Q B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 Q_N A net1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 net1 Q VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 Q B net2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 net2 Q_N VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
