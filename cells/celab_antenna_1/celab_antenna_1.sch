v {xschem version=3.4.7 file_version=1.2
* celab13: generated from the cell's CDL by bin/celab schematic; regenerate it, do not edit
}
G {}
K {}
V {}
S {}
E {}
T {celab_antenna_1} 0 -160 0 0 0.6 0.6 {}
T {from celab_antenna_1.cdl:
One N+/substrate antenna diode from pin A to VSS (kit sg13g2_antennanp's
DD1 is the same device, w=l=0.78 um); W x L = the diode Activ.} 0 -110 0 0 0.25 0.25 {layer=8}
C {ipin.sym} 80 80 0 0 {name=p1 lab=A}
C {iopin.sym} 80 120 0 0 {name=p2 lab=VDD}
C {iopin.sym} 80 160 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/dantenna.sym} 360 80 0 0 {name=DD0 m=1 w=530n l=530n a=280.9f p=2.12u model=dantenna spiceprefix=X}
N 360 110 360 130 {lab=VSS}
C {lab_pin.sym} 360 130 0 1 {name=l1 sig_type=std_logic lab=VSS}
N 360 50 360 30 {lab=A}
C {lab_pin.sym} 360 30 0 1 {name=l2 sig_type=std_logic lab=A}
