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
