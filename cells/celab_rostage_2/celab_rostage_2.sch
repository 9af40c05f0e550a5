v {xschem version=3.4.7 file_version=1.2
* celab13: generated from the cell's CDL by bin/celab schematic; regenerate it, do not edit
}
G {}
K {}
V {}
S {}
E {}
T {celab_rostage_2} 0 -160 0 0 0.6 0.6 {}
T {from celab_rostage_2.cdl:
Ring-oscillator stage, double drive: Y = !(EN & A), two fingers per input.
Series NMOS stack as drawn: the A fingers (MN0a/b) are next to the output Y,
the EN fingers (MN1a/b) next to VSS; all four share the stack node net1.
One line per finger (ng=1): the kit's LVS merges parallel fingers, netgen
needs ng=1 lines.} 0 -110 0 0 0.25 0.25 {layer=8}
C {opin.sym} 80 140 0 0 {name=p1 lab=Y}
C {ipin.sym} 80 180 0 0 {name=p2 lab=A}
C {ipin.sym} 80 220 0 0 {name=p3 lab=EN}
C {iopin.sym} 80 260 0 0 {name=p4 lab=VDD}
C {iopin.sym} 80 300 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 140 0 0 {name=MP1a m=1 w=1.12u l=130.00n ng=1 model=sg13_lv_pmos spiceprefix=X}
N 380 170 380 190 {lab=Y}
C {lab_pin.sym} 380 190 0 1 {name=l1 sig_type=std_logic lab=Y}
N 340 140 320 140 {lab=EN}
C {lab_pin.sym} 320 140 0 0 {name=l2 sig_type=std_logic lab=EN}
N 380 110 380 90 {lab=VDD}
C {lab_pin.sym} 380 90 0 1 {name=l3 sig_type=std_logic lab=VDD}
N 380 140 470 140 {lab=VDD}
C {lab_pin.sym} 470 140 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 140 0 0 {name=MP1b m=1 w=1.12u l=130.00n ng=1 model=sg13_lv_pmos spiceprefix=X}
N 660 170 660 190 {lab=Y}
C {lab_pin.sym} 660 190 0 1 {name=l5 sig_type=std_logic lab=Y}
N 620 140 600 140 {lab=EN}
C {lab_pin.sym} 600 140 0 0 {name=l6 sig_type=std_logic lab=EN}
N 660 110 660 90 {lab=VDD}
C {lab_pin.sym} 660 90 0 1 {name=l7 sig_type=std_logic lab=VDD}
N 660 140 750 140 {lab=VDD}
C {lab_pin.sym} 750 140 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 140 0 0 {name=MP0a m=1 w=1.12u l=130.00n ng=1 model=sg13_lv_pmos spiceprefix=X}
N 940 170 940 190 {lab=Y}
C {lab_pin.sym} 940 190 0 1 {name=l9 sig_type=std_logic lab=Y}
N 900 140 880 140 {lab=A}
C {lab_pin.sym} 880 140 0 0 {name=l10 sig_type=std_logic lab=A}
N 940 110 940 90 {lab=VDD}
C {lab_pin.sym} 940 90 0 1 {name=l11 sig_type=std_logic lab=VDD}
N 940 140 1030 140 {lab=VDD}
C {lab_pin.sym} 1030 140 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 140 0 0 {name=MP0b m=1 w=1.12u l=130.00n ng=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 170 1220 190 {lab=Y}
C {lab_pin.sym} 1220 190 0 1 {name=l13 sig_type=std_logic lab=Y}
N 1180 140 1160 140 {lab=A}
C {lab_pin.sym} 1160 140 0 0 {name=l14 sig_type=std_logic lab=A}
N 1220 110 1220 90 {lab=VDD}
C {lab_pin.sym} 1220 90 0 1 {name=l15 sig_type=std_logic lab=VDD}
N 1220 140 1310 140 {lab=VDD}
C {lab_pin.sym} 1310 140 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 400 0 0 {name=MN1a m=1 w=740.00n l=130.00n ng=1 model=sg13_lv_nmos spiceprefix=X}
N 380 370 380 350 {lab=net1}
C {lab_pin.sym} 380 350 0 1 {name=l17 sig_type=std_logic lab=net1}
N 340 400 320 400 {lab=EN}
C {lab_pin.sym} 320 400 0 0 {name=l18 sig_type=std_logic lab=EN}
N 380 430 380 450 {lab=VSS}
C {lab_pin.sym} 380 450 0 1 {name=l19 sig_type=std_logic lab=VSS}
N 380 400 470 400 {lab=VSS}
C {lab_pin.sym} 470 400 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 400 0 0 {name=MN1b m=1 w=740.00n l=130.00n ng=1 model=sg13_lv_nmos spiceprefix=X}
N 660 370 660 350 {lab=net1}
C {lab_pin.sym} 660 350 0 1 {name=l21 sig_type=std_logic lab=net1}
N 620 400 600 400 {lab=EN}
C {lab_pin.sym} 600 400 0 0 {name=l22 sig_type=std_logic lab=EN}
N 660 430 660 450 {lab=VSS}
C {lab_pin.sym} 660 450 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 660 400 750 400 {lab=VSS}
C {lab_pin.sym} 750 400 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 400 0 0 {name=MN0a m=1 w=740.00n l=130.00n ng=1 model=sg13_lv_nmos spiceprefix=X}
N 940 370 940 350 {lab=Y}
C {lab_pin.sym} 940 350 0 1 {name=l25 sig_type=std_logic lab=Y}
N 900 400 880 400 {lab=A}
C {lab_pin.sym} 880 400 0 0 {name=l26 sig_type=std_logic lab=A}
N 940 430 940 450 {lab=net1}
C {lab_pin.sym} 940 450 0 1 {name=l27 sig_type=std_logic lab=net1}
N 940 400 1030 400 {lab=VSS}
C {lab_pin.sym} 1030 400 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MN0b m=1 w=740.00n l=130.00n ng=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 370 1220 350 {lab=Y}
C {lab_pin.sym} 1220 350 0 1 {name=l29 sig_type=std_logic lab=Y}
N 1180 400 1160 400 {lab=A}
C {lab_pin.sym} 1160 400 0 0 {name=l30 sig_type=std_logic lab=A}
N 1220 430 1220 450 {lab=net1}
C {lab_pin.sym} 1220 450 0 1 {name=l31 sig_type=std_logic lab=net1}
N 1220 400 1310 400 {lab=VSS}
C {lab_pin.sym} 1310 400 0 1 {name=l32 sig_type=std_logic lab=VSS}
