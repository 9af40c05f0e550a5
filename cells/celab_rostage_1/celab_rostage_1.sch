v {xschem version=3.4.7 file_version=1.2
* celab13: generated from the cell's CDL by bin/celab schematic; regenerate it, do not edit
}
G {}
K {}
V {}
S {}
E {}
T {celab_rostage_1} 0 -160 0 0 0.6 0.6 {}
T {from celab_rostage_1.cdl:
Ring-oscillator stage, x1: Y = !(EN & A). Series NMOS stack as drawn:
MN0 (gate A) is next to the output Y, MN1 (gate EN) is next to VSS.} 0 -110 0 0 0.25 0.25 {layer=8}
C {opin.sym} 80 80 0 0 {name=p1 lab=Y}
C {ipin.sym} 80 120 0 0 {name=p2 lab=A}
C {ipin.sym} 80 160 0 0 {name=p3 lab=EN}
C {iopin.sym} 80 200 0 0 {name=p4 lab=VDD}
C {iopin.sym} 80 240 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 80 0 0 {name=MP1 m=1 w=1.12u l=130.00n ng=1 model=sg13_lv_pmos spiceprefix=X}
N 380 110 380 130 {lab=Y}
C {lab_pin.sym} 380 130 0 1 {name=l1 sig_type=std_logic lab=Y}
N 340 80 320 80 {lab=EN}
C {lab_pin.sym} 320 80 0 0 {name=l2 sig_type=std_logic lab=EN}
N 380 50 380 30 {lab=VDD}
C {lab_pin.sym} 380 30 0 1 {name=l3 sig_type=std_logic lab=VDD}
N 380 80 470 80 {lab=VDD}
C {lab_pin.sym} 470 80 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 80 0 0 {name=MP0 m=1 w=1.12u l=130.00n ng=1 model=sg13_lv_pmos spiceprefix=X}
N 660 110 660 130 {lab=Y}
C {lab_pin.sym} 660 130 0 1 {name=l5 sig_type=std_logic lab=Y}
N 620 80 600 80 {lab=A}
C {lab_pin.sym} 600 80 0 0 {name=l6 sig_type=std_logic lab=A}
N 660 50 660 30 {lab=VDD}
C {lab_pin.sym} 660 30 0 1 {name=l7 sig_type=std_logic lab=VDD}
N 660 80 750 80 {lab=VDD}
C {lab_pin.sym} 750 80 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 340 0 0 {name=MN1 m=1 w=740.00n l=130.00n ng=1 model=sg13_lv_nmos spiceprefix=X}
N 380 310 380 290 {lab=net1}
C {lab_pin.sym} 380 290 0 1 {name=l9 sig_type=std_logic lab=net1}
N 340 340 320 340 {lab=EN}
C {lab_pin.sym} 320 340 0 0 {name=l10 sig_type=std_logic lab=EN}
N 380 370 380 390 {lab=VSS}
C {lab_pin.sym} 380 390 0 1 {name=l11 sig_type=std_logic lab=VSS}
N 380 340 470 340 {lab=VSS}
C {lab_pin.sym} 470 340 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 340 0 0 {name=MN0 m=1 w=740.00n l=130.00n ng=1 model=sg13_lv_nmos spiceprefix=X}
N 660 310 660 290 {lab=Y}
C {lab_pin.sym} 660 290 0 1 {name=l13 sig_type=std_logic lab=Y}
N 620 340 600 340 {lab=A}
C {lab_pin.sym} 600 340 0 0 {name=l14 sig_type=std_logic lab=A}
N 660 370 660 390 {lab=net1}
C {lab_pin.sym} 660 390 0 1 {name=l15 sig_type=std_logic lab=net1}
N 660 340 750 340 {lab=VSS}
C {lab_pin.sym} 750 340 0 1 {name=l16 sig_type=std_logic lab=VSS}
