* celab13.cdl -- every lab cell's cells/<cell>/<cell>.cdl, in cell-name order
* written by `tclsh bin/celab libviews` (do not edit: edit the cell's file)

* ---- cells/celab_alarm_1/celab_alarm_1.cdl
* celab_alarm_1 -- reference schematic (hand-written, kit CDL style)
* Sticky alarm: cross-coupled NAND2 pair. Q = !(SET_B & Q_N), Q_N = !(RESET_B & Q).
* Series stacks as drawn: input device next to the output, feedback device
* next to the shared VSS column (KLayout LVS does not swap series devices).
.SUBCKT celab_alarm_1 Q Q_N RESET_B SET_B VDD VSS
*.PININFO RESET_B:I SET_B:I Q:O Q_N:O VDD:B VSS:B
MP0 Q SET_B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 Q Q_N VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 Q_N Q VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 Q_N RESET_B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 Q SET_B net1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 net1 Q_N VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 Q_N RESET_B net2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 net2 Q VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS

* ---- cells/celab_alarm_2/celab_alarm_2.cdl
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

* ---- cells/celab_alarm_hv_1/celab_alarm_hv_1.cdl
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

* ---- cells/celab_antenna_1/celab_antenna_1.cdl
* celab_antenna_1 -- reference schematic (hand-written, kit CDL style)
* One N+/substrate antenna diode from pin A to VSS (kit sg13g2_antennanp's
* DD1 is the same device, w=l=0.78 um); W x L = the diode Activ.
.SUBCKT celab_antenna_1 A VDD VSS
*.PININFO A:I VDD:B VSS:B
DD0 VSS A dantenna m=1 w=530n l=530n a=280.9f p=2.12u
.ENDS

* ---- cells/celab_arbiter_1/celab_arbiter_1.cdl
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

* ---- cells/celab_arbstage_1/celab_arbstage_1.cdl
* celab_arbstage_1 -- reference schematic (hand-written, kit CDL style)
* Arbiter-PUF switch: C=0 XA=A XB=B; C=1 XA=B XB=A.
* CN = !C (two fingers, one each side of the centre line).
* ZA = !(A & CN | B & C), XA = !ZA;  ZB = !(B & CN | A & C), XB = !ZB.
* Series stacks as drawn: NMOS VSS-CN-n1-D0-Z and VSS-C-n2-D1-Z
* (the select next to VSS, the data input next to Z); PMOS (D0 || CN)
* from VDD to m, (D1 || C) from m to Z.
.SUBCKT celab_arbstage_1 XA XB A B C VDD VSS
*.PININFO A:I B:I C:I XA:O XB:O VDD:B VSS:B
MPC0 CN C VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MPC1 CN C VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNC0 CN C VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNC1 CN C VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPA0 MA CN VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MPA1 MA A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MPA2 ZA B MA VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MPA3 ZA C MA VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNA0 NA1 CN VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNA1 ZA A NA1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNA2 NA2 C VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNA3 ZA B NA2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPA4 XA ZA VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNA4 XA ZA VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPB0 MB CN VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MPB1 MB B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MPB2 ZB A MB VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MPB3 ZB C MB VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNB0 NB1 CN VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNB1 ZB B NB1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNB2 NB2 C VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNB3 ZB A NB2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPB4 XB ZB VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNB4 XB ZB VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS

* ---- cells/celab_decap_1/celab_decap_1.cdl
* celab_decap_1 -- reference schematic (hand-written, kit CDL style)
* NMOS gate on VDD, PMOS gate on VSS; W as the template's x1 devices,
* L = gate length that 3 sites leave between the contact columns.
.SUBCKT celab_decap_1 VDD VSS
*.PININFO VDD:B VSS:B
MN0 VSS VDD VSS VSS sg13_lv_nmos m=1 w=740.00n l=520.00n ng=1
MP0 VDD VSS VDD VDD sg13_lv_pmos m=1 w=1.12u l=520.00n ng=1
.ENDS

* ---- cells/celab_decap_4/celab_decap_4.cdl
* celab_decap_4 -- reference schematic (hand-written, kit CDL style)
* NMOS gate on VDD, PMOS gate on VSS; W = T(decap4_wn) / T(decap4_wp),
* L = gate length that 4 sites leave between the contact columns.
.SUBCKT celab_decap_4 VDD VSS
*.PININFO VDD:B VSS:B
MN0 VSS VDD VSS VSS sg13_lv_nmos m=1 w=420.00n l=1.00u ng=1
MP0 VDD VSS VDD VDD sg13_lv_pmos m=1 w=1.12u l=1.00u ng=1
.ENDS

* ---- cells/celab_decap_8/celab_decap_8.cdl
* celab_decap_8 -- reference schematic (hand-written, kit CDL style)
* NMOS gate on VDD, PMOS gate on VSS; W = T(decap8_wn) / T(decap8_wp),
* L = gate length that 7 sites leave between the contact columns.
.SUBCKT celab_decap_8 VDD VSS
*.PININFO VDD:B VSS:B
MN0 VSS VDD VSS VSS sg13_lv_nmos m=1 w=420.00n l=2.44u ng=1
MP0 VDD VSS VDD VDD sg13_lv_pmos m=1 w=1.12u l=2.44u ng=1
.ENDS

* ---- cells/celab_glitch_1/celab_glitch_1.cdl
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

* ---- cells/celab_mtrng_1/celab_mtrng_1.cdl
* celab_mtrng_1 -- reference schematic (hand-written, kit CDL style)
* Metastable latch TRNG bit: cross-coupled inverters on A/B, CLK-driven
* equalising transmission gate A<->B (NMOS on CLK, PMOS on CLK_N), Q = !A,
* dummy inverter on B (output QD unused) so A and B carry equal load.
.SUBCKT celab_mtrng_1 Q CLK VDD VSS
*.PININFO CLK:I Q:O VDD:B VSS:B
MN0 CLK_N CLK VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP0 CLK_N CLK VDD VDD sg13_lv_pmos m=1 w=700.00n l=130.00n ng=1
MN1 QD B VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP1 QD B VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN2 B A VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP2 B A VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN3 B CLK A VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
MP3 B CLK_N A VDD sg13_lv_pmos m=1 w=700.00n l=130.00n ng=1
MN4 A B VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP4 A B VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN5 Q A VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP5 Q A VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
.ENDS

* ---- cells/celab_rostage_1/celab_rostage_1.cdl
* celab_rostage_1 -- reference schematic (hand-written, kit CDL style)
* Ring-oscillator stage, x1: Y = !(EN & A). Series NMOS stack as drawn:
* MN0 (gate A) is next to the output Y, MN1 (gate EN) is next to VSS.
.SUBCKT celab_rostage_1 Y A EN VDD VSS
*.PININFO A:I EN:I Y:O VDD:B VSS:B
MP1 Y EN VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1 net1 EN VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN0 Y A net1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS

* ---- cells/celab_rostage_2/celab_rostage_2.cdl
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

* ---- cells/celab_rostage_4/celab_rostage_4.cdl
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

* ---- cells/celab_shield_1/celab_shield_1.cdl
* celab_shield_1 -- reference schematic (hand-written, kit CDL style)
* Y = A XNOR B: NAND2 (A, B) -> N1, then OAI21 Y = !((A | B) & N1).
* Series stacks as drawn: NAND NMOS VSS-A-N2-B-N1 (A next to VSS);
* OAI NMOS Y-N1-N3-(A||B)-VSS; OAI PMOS VDD-A-P4-B-Y (B next to Y).
.SUBCKT celab_shield_1 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP0 N1 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 N1 B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 Y N1 VDD VDD sg13_lv_pmos m=1 w=1.01u l=130.00n ng=1
MP3 Y B P4 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP4 P4 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 N2 A VSS VSS sg13_lv_nmos m=1 w=730.00n l=130.00n ng=1
MN1 N1 B N2 VSS sg13_lv_nmos m=1 w=730.00n l=130.00n ng=1
MN2 Y N1 N3 VSS sg13_lv_nmos m=1 w=730.00n l=130.00n ng=1
MN3 N3 B VSS VSS sg13_lv_nmos m=1 w=730.00n l=130.00n ng=1
MN4 N3 A VSS VSS sg13_lv_nmos m=1 w=730.00n l=130.00n ng=1
.ENDS

* ---- cells/celab_shield_2/celab_shield_2.cdl
* celab_shield_2 -- reference schematic (hand-written, kit CDL style)
* Y = A XNOR B, x2 drive: NAND2 (A, B) -> N1 (x1), then OAI21
* Y = !((A | B) & N1) with every device doubled.
* Series stacks as drawn: NAND NMOS VSS-A-N2-B-N1 (A next to VSS);
* OAI PMOS VDD-A-P4a-B-Y and VDD-A-P4b-B-Y (B next to Y); OAI NMOS Y-N1-N3-(A||B)-VSS.
.SUBCKT celab_shield_2 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP0 N1 A VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP1 N1 B VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP2a Y N1 VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP2b Y N1 VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP3a Y B P4a VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP4a P4a A VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP3b Y B P4b VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP4b P4b A VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MN0 N2 A VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN1 N1 B N2 VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN2a Y N1 N3 VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN2b Y N1 N3 VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN3a N3 B VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN3b N3 B VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN4a N3 A VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN4b N3 A VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
.ENDS

* ---- cells/celab_srpuf_1/celab_srpuf_1.cdl
* celab_srpuf_1 -- reference schematic (hand-written, kit CDL style)
* PUF bit: cross-coupled NAND2 pair, both inputs RESET_B.
* Q = !(RESET_B & Q_N), Q_N = !(RESET_B & Q). Matched halves: MP0/MP3,
* MP1/MP2, MN0/MN2, MN1/MN3 are mirror images in the layout.
* Series stacks as drawn: RESET_B device next to the output, feedback device
* next to the shared VSS column (KLayout LVS does not swap series devices).
.SUBCKT celab_srpuf_1 Q Q_N RESET_B VDD VSS
*.PININFO RESET_B:I Q:O Q_N:O VDD:B VSS:B
MP0 Q RESET_B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 Q Q_N VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 Q_N Q VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 Q_N RESET_B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 Q RESET_B net1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 net1 Q_N VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 Q_N RESET_B net2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 net2 Q VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS

* ---- cells/celab_tap_1/celab_tap_1.cdl
* celab_tap_1 -- reference schematic (hand-written): a tap has no devices.
* Its ptap ties the substrate to VSS and its ntap the NWell to VDD; the LVS
* engines find nothing to compare, so the tap is proven by DRC (LU rules in
* a row, checks/tap_reach.py), the template check and its DC bench.
.SUBCKT celab_tap_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
