v {xschem version=3.4.7 file_version=1.2
* celab13: generated from the cell's CDL by bin/celab schematic; regenerate it, do not edit
}
G {}
K {}
V {}
S {}
E {}
T {celab_shield_1} 0 -160 0 0 0.6 0.6 {}
T {from celab_shield_1.cdl:
Y = A XNOR B: NAND2 (A, B) -> N1, then OAI21 Y = !((A | B) & N1).
Series stacks as drawn: NAND NMOS VSS-A-N2-B-N1 (A next to VSS);
OAI NMOS Y-N1-N3-(A||B)-VSS; OAI PMOS VDD-A-P4-B-Y (B next to Y).} 0 -110 0 0 0.25 0.25 {layer=8}
C {opin.sym} 80 100 0 0 {name=p1 lab=Y}
C {ipin.sym} 80 140 0 0 {name=p2 lab=A}
C {ipin.sym} 80 180 0 0 {name=p3 lab=B}
C {iopin.sym} 80 220 0 0 {name=p4 lab=VDD}
C {iopin.sym} 80 260 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 100 0 0 {name=MP0 m=1 w=1.12u l=130.00n ng=1 model=sg13_lv_pmos spiceprefix=X}
N 380 130 380 150 {lab=N1}
C {lab_pin.sym} 380 150 0 1 {name=l1 sig_type=std_logic lab=N1}
N 340 100 320 100 {lab=A}
C {lab_pin.sym} 320 100 0 0 {name=l2 sig_type=std_logic lab=A}
N 380 70 380 50 {lab=VDD}
C {lab_pin.sym} 380 50 0 1 {name=l3 sig_type=std_logic lab=VDD}
N 380 100 470 100 {lab=VDD}
C {lab_pin.sym} 470 100 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 100 0 0 {name=MP1 m=1 w=1.12u l=130.00n ng=1 model=sg13_lv_pmos spiceprefix=X}
N 660 130 660 150 {lab=N1}
C {lab_pin.sym} 660 150 0 1 {name=l5 sig_type=std_logic lab=N1}
N 620 100 600 100 {lab=B}
C {lab_pin.sym} 600 100 0 0 {name=l6 sig_type=std_logic lab=B}
N 660 70 660 50 {lab=VDD}
C {lab_pin.sym} 660 50 0 1 {name=l7 sig_type=std_logic lab=VDD}
N 660 100 750 100 {lab=VDD}
C {lab_pin.sym} 750 100 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 100 0 0 {name=MP2 m=1 w=1.01u l=130.00n ng=1 model=sg13_lv_pmos spiceprefix=X}
N 940 130 940 150 {lab=Y}
C {lab_pin.sym} 940 150 0 1 {name=l9 sig_type=std_logic lab=Y}
N 900 100 880 100 {lab=N1}
C {lab_pin.sym} 880 100 0 0 {name=l10 sig_type=std_logic lab=N1}
N 940 70 940 50 {lab=VDD}
C {lab_pin.sym} 940 50 0 1 {name=l11 sig_type=std_logic lab=VDD}
N 940 100 1030 100 {lab=VDD}
C {lab_pin.sym} 1030 100 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=MP3 m=1 w=1.12u l=130.00n ng=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 130 1220 150 {lab=Y}
C {lab_pin.sym} 1220 150 0 1 {name=l13 sig_type=std_logic lab=Y}
N 1180 100 1160 100 {lab=B}
C {lab_pin.sym} 1160 100 0 0 {name=l14 sig_type=std_logic lab=B}
N 1220 70 1220 50 {lab=P4}
C {lab_pin.sym} 1220 50 0 1 {name=l15 sig_type=std_logic lab=P4}
N 1220 100 1310 100 {lab=VDD}
C {lab_pin.sym} 1310 100 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 100 0 0 {name=MP4 m=1 w=1.12u l=130.00n ng=1 model=sg13_lv_pmos spiceprefix=X}
N 1500 130 1500 150 {lab=P4}
C {lab_pin.sym} 1500 150 0 1 {name=l17 sig_type=std_logic lab=P4}
N 1460 100 1440 100 {lab=A}
C {lab_pin.sym} 1440 100 0 0 {name=l18 sig_type=std_logic lab=A}
N 1500 70 1500 50 {lab=VDD}
C {lab_pin.sym} 1500 50 0 1 {name=l19 sig_type=std_logic lab=VDD}
N 1500 100 1590 100 {lab=VDD}
C {lab_pin.sym} 1590 100 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 360 0 0 {name=MN0 m=1 w=730.00n l=130.00n ng=1 model=sg13_lv_nmos spiceprefix=X}
N 380 330 380 310 {lab=N2}
C {lab_pin.sym} 380 310 0 1 {name=l21 sig_type=std_logic lab=N2}
N 340 360 320 360 {lab=A}
C {lab_pin.sym} 320 360 0 0 {name=l22 sig_type=std_logic lab=A}
N 380 390 380 410 {lab=VSS}
C {lab_pin.sym} 380 410 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 380 360 470 360 {lab=VSS}
C {lab_pin.sym} 470 360 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 360 0 0 {name=MN1 m=1 w=730.00n l=130.00n ng=1 model=sg13_lv_nmos spiceprefix=X}
N 660 330 660 310 {lab=N1}
C {lab_pin.sym} 660 310 0 1 {name=l25 sig_type=std_logic lab=N1}
N 620 360 600 360 {lab=B}
C {lab_pin.sym} 600 360 0 0 {name=l26 sig_type=std_logic lab=B}
N 660 390 660 410 {lab=N2}
C {lab_pin.sym} 660 410 0 1 {name=l27 sig_type=std_logic lab=N2}
N 660 360 750 360 {lab=VSS}
C {lab_pin.sym} 750 360 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 360 0 0 {name=MN2 m=1 w=730.00n l=130.00n ng=1 model=sg13_lv_nmos spiceprefix=X}
N 940 330 940 310 {lab=Y}
C {lab_pin.sym} 940 310 0 1 {name=l29 sig_type=std_logic lab=Y}
N 900 360 880 360 {lab=N1}
C {lab_pin.sym} 880 360 0 0 {name=l30 sig_type=std_logic lab=N1}
N 940 390 940 410 {lab=N3}
C {lab_pin.sym} 940 410 0 1 {name=l31 sig_type=std_logic lab=N3}
N 940 360 1030 360 {lab=VSS}
C {lab_pin.sym} 1030 360 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 360 0 0 {name=MN3 m=1 w=730.00n l=130.00n ng=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 330 1220 310 {lab=N3}
C {lab_pin.sym} 1220 310 0 1 {name=l33 sig_type=std_logic lab=N3}
N 1180 360 1160 360 {lab=B}
C {lab_pin.sym} 1160 360 0 0 {name=l34 sig_type=std_logic lab=B}
N 1220 390 1220 410 {lab=VSS}
C {lab_pin.sym} 1220 410 0 1 {name=l35 sig_type=std_logic lab=VSS}
N 1220 360 1310 360 {lab=VSS}
C {lab_pin.sym} 1310 360 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 360 0 0 {name=MN4 m=1 w=730.00n l=130.00n ng=1 model=sg13_lv_nmos spiceprefix=X}
N 1500 330 1500 310 {lab=N3}
C {lab_pin.sym} 1500 310 0 1 {name=l37 sig_type=std_logic lab=N3}
N 1460 360 1440 360 {lab=A}
C {lab_pin.sym} 1440 360 0 0 {name=l38 sig_type=std_logic lab=A}
N 1500 390 1500 410 {lab=VSS}
C {lab_pin.sym} 1500 410 0 1 {name=l39 sig_type=std_logic lab=VSS}
N 1500 360 1590 360 {lab=VSS}
C {lab_pin.sym} 1590 360 0 1 {name=l40 sig_type=std_logic lab=VSS}
