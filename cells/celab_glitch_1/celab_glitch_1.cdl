* celab_glitch_1 -- reference schematic (hand-written, kit CDL style)
* Canary capture flop: positive-edge D flip-flop, no reset. Q = D at CLK rise.
* Master: D is written into node MW through ONE NMOS pass device MN3 (gate
* CN = !CLK); master inverter MN4/MP4 (M = !MW, NMOS-heavy, low trip point);
* keeper MP1 (unclocked pull-up) and MN1/MN2 (pull-down, clocked by CLK: off
* while the master is open). Writing a 1 depends on MN3 alone, whose
* overdrive falls with VDD at its gate and its source: the capture of a 1
* slows much faster than ordinary logic as VDD dips (the canary).
* Slave: transmission gate MN5/MP5 (open while CLK = 1), weak long-channel
* keeper MN6/MP6 (S = !Q), output inverter MN7/MP7 (Q = !S, kit x1).
* Series stack as drawn: VSS - MN1 (M) - X1 - MN2 (CLK) - MW
* (KLayout LVS does not swap series devices).
.SUBCKT celab_glitch_1 Q CLK D VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B
MN0 CN CLK VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP0 CN CLK VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN1 X1 M VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN2 MW CLK X1 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP1 MW M VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN3 MW CN D VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN4 M MW VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP4 M MW VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN5 S CLK M VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP5 S CN M VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN6 S Q VSS VSS sg13_lv_nmos m=1 w=300.00n l=1.00u ng=1
MP6 S Q VDD VDD sg13_lv_pmos m=1 w=300.00n l=1.00u ng=1
MN7 Q S VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP7 Q S VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
