* celab_antenna_1 -- reference schematic (hand-written, kit CDL style)
* One N+/substrate antenna diode from pin A to VSS (kit sg13g2_antennanp's
* DD1 is the same device, w=l=0.78 um); W x L = the diode Activ.
.SUBCKT celab_antenna_1 A VDD VSS
*.PININFO A:I VDD:B VSS:B
DD0 VSS A dantenna m=1 w=530n l=530n a=280.9f p=2.12u
.ENDS
