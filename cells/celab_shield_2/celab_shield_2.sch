v {xschem version=3.4.7 file_version=1.2
* celab13: generated from the cell's CDL by bin/celab schematic; regenerate it, do not edit
}
G {}
K {}
V {}
S {}
E {}
T {celab_shield_2} 0 -160 0 0 0.6 0.6 {}
T {from celab_shield_2.cdl:
Y = A XNOR B, x2 drive: NAND2 (A, B) -> N1 (x1), then OAI21
Y = !((A | B) & N1) with every device doubled.
Series stacks as drawn: NAND NMOS VSS-A-N2-B-N1 (A next to VSS);
OAI PMOS VDD-A-P4a-B-Y and VDD-A-P4b-B-Y (B next to Y); OAI NMOS Y-N1-N3-(A||B)-VSS.} 0 -110 0 0 0.25 0.25 {layer=8}
C {opin.sym} 80 120 0 0 {name=p1 lab=Y}
C {ipin.sym} 80 160 0 0 {name=p2 lab=A}
C {ipin.sym} 80 200 0 0 {name=p3 lab=B}
C {iopin.sym} 80 240 0 0 {name=p4 lab=VDD}
C {iopin.sym} 80 280 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 120 0 0 {name=MP0 m=1 w=1.00u l=130.00n ng=1 model=sg13_lv_pmos spiceprefix=X}
N 380 150 380 170 {lab=N1}
C {lab_pin.sym} 380 170 0 1 {name=l1 sig_type=std_logic lab=N1}
N 340 120 320 120 {lab=A}
C {lab_pin.sym} 320 120 0 0 {name=l2 sig_type=std_logic lab=A}
N 380 90 380 70 {lab=VDD}
C {lab_pin.sym} 380 70 0 1 {name=l3 sig_type=std_logic lab=VDD}
N 380 120 470 120 {lab=VDD}
C {lab_pin.sym} 470 120 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 120 0 0 {name=MP1 m=1 w=1.00u l=130.00n ng=1 model=sg13_lv_pmos spiceprefix=X}
N 660 150 660 170 {lab=N1}
C {lab_pin.sym} 660 170 0 1 {name=l5 sig_type=std_logic lab=N1}
N 620 120 600 120 {lab=B}
C {lab_pin.sym} 600 120 0 0 {name=l6 sig_type=std_logic lab=B}
N 660 90 660 70 {lab=VDD}
C {lab_pin.sym} 660 70 0 1 {name=l7 sig_type=std_logic lab=VDD}
N 660 120 750 120 {lab=VDD}
C {lab_pin.sym} 750 120 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 120 0 0 {name=MP2a m=1 w=1.00u l=130.00n ng=1 model=sg13_lv_pmos spiceprefix=X}
N 940 150 940 170 {lab=Y}
C {lab_pin.sym} 940 170 0 1 {name=l9 sig_type=std_logic lab=Y}
N 900 120 880 120 {lab=N1}
C {lab_pin.sym} 880 120 0 0 {name=l10 sig_type=std_logic lab=N1}
N 940 90 940 70 {lab=VDD}
C {lab_pin.sym} 940 70 0 1 {name=l11 sig_type=std_logic lab=VDD}
N 940 120 1030 120 {lab=VDD}
C {lab_pin.sym} 1030 120 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 120 0 0 {name=MP2b m=1 w=1.00u l=130.00n ng=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 150 1220 170 {lab=Y}
C {lab_pin.sym} 1220 170 0 1 {name=l13 sig_type=std_logic lab=Y}
N 1180 120 1160 120 {lab=N1}
C {lab_pin.sym} 1160 120 0 0 {name=l14 sig_type=std_logic lab=N1}
N 1220 90 1220 70 {lab=VDD}
C {lab_pin.sym} 1220 70 0 1 {name=l15 sig_type=std_logic lab=VDD}
N 1220 120 1310 120 {lab=VDD}
C {lab_pin.sym} 1310 120 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 120 0 0 {name=MP3a m=1 w=1.00u l=130.00n ng=1 model=sg13_lv_pmos spiceprefix=X}
N 1500 150 1500 170 {lab=Y}
C {lab_pin.sym} 1500 170 0 1 {name=l17 sig_type=std_logic lab=Y}
N 1460 120 1440 120 {lab=B}
C {lab_pin.sym} 1440 120 0 0 {name=l18 sig_type=std_logic lab=B}
N 1500 90 1500 70 {lab=P4a}
C {lab_pin.sym} 1500 70 0 1 {name=l19 sig_type=std_logic lab=P4a}
N 1500 120 1590 120 {lab=VDD}
C {lab_pin.sym} 1590 120 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 120 0 0 {name=MP4a m=1 w=1.00u l=130.00n ng=1 model=sg13_lv_pmos spiceprefix=X}
N 1780 150 1780 170 {lab=P4a}
C {lab_pin.sym} 1780 170 0 1 {name=l21 sig_type=std_logic lab=P4a}
N 1740 120 1720 120 {lab=A}
C {lab_pin.sym} 1720 120 0 0 {name=l22 sig_type=std_logic lab=A}
N 1780 90 1780 70 {lab=VDD}
C {lab_pin.sym} 1780 70 0 1 {name=l23 sig_type=std_logic lab=VDD}
N 1780 120 1870 120 {lab=VDD}
C {lab_pin.sym} 1870 120 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 120 0 0 {name=MP3b m=1 w=1.00u l=130.00n ng=1 model=sg13_lv_pmos spiceprefix=X}
N 2060 150 2060 170 {lab=Y}
C {lab_pin.sym} 2060 170 0 1 {name=l25 sig_type=std_logic lab=Y}
N 2020 120 2000 120 {lab=B}
C {lab_pin.sym} 2000 120 0 0 {name=l26 sig_type=std_logic lab=B}
N 2060 90 2060 70 {lab=P4b}
C {lab_pin.sym} 2060 70 0 1 {name=l27 sig_type=std_logic lab=P4b}
N 2060 120 2150 120 {lab=VDD}
C {lab_pin.sym} 2150 120 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 120 0 0 {name=MP4b m=1 w=1.00u l=130.00n ng=1 model=sg13_lv_pmos spiceprefix=X}
N 2340 150 2340 170 {lab=P4b}
C {lab_pin.sym} 2340 170 0 1 {name=l29 sig_type=std_logic lab=P4b}
N 2300 120 2280 120 {lab=A}
C {lab_pin.sym} 2280 120 0 0 {name=l30 sig_type=std_logic lab=A}
N 2340 90 2340 70 {lab=VDD}
C {lab_pin.sym} 2340 70 0 1 {name=l31 sig_type=std_logic lab=VDD}
N 2340 120 2430 120 {lab=VDD}
C {lab_pin.sym} 2430 120 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 380 0 0 {name=MN0 m=1 w=720.00n l=130.00n ng=1 model=sg13_lv_nmos spiceprefix=X}
N 380 350 380 330 {lab=N2}
C {lab_pin.sym} 380 330 0 1 {name=l33 sig_type=std_logic lab=N2}
N 340 380 320 380 {lab=A}
C {lab_pin.sym} 320 380 0 0 {name=l34 sig_type=std_logic lab=A}
N 380 410 380 430 {lab=VSS}
C {lab_pin.sym} 380 430 0 1 {name=l35 sig_type=std_logic lab=VSS}
N 380 380 470 380 {lab=VSS}
C {lab_pin.sym} 470 380 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 380 0 0 {name=MN1 m=1 w=720.00n l=130.00n ng=1 model=sg13_lv_nmos spiceprefix=X}
N 660 350 660 330 {lab=N1}
C {lab_pin.sym} 660 330 0 1 {name=l37 sig_type=std_logic lab=N1}
N 620 380 600 380 {lab=B}
C {lab_pin.sym} 600 380 0 0 {name=l38 sig_type=std_logic lab=B}
N 660 410 660 430 {lab=N2}
C {lab_pin.sym} 660 430 0 1 {name=l39 sig_type=std_logic lab=N2}
N 660 380 750 380 {lab=VSS}
C {lab_pin.sym} 750 380 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 380 0 0 {name=MN2a m=1 w=720.00n l=130.00n ng=1 model=sg13_lv_nmos spiceprefix=X}
N 940 350 940 330 {lab=Y}
C {lab_pin.sym} 940 330 0 1 {name=l41 sig_type=std_logic lab=Y}
N 900 380 880 380 {lab=N1}
C {lab_pin.sym} 880 380 0 0 {name=l42 sig_type=std_logic lab=N1}
N 940 410 940 430 {lab=N3}
C {lab_pin.sym} 940 430 0 1 {name=l43 sig_type=std_logic lab=N3}
N 940 380 1030 380 {lab=VSS}
C {lab_pin.sym} 1030 380 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 380 0 0 {name=MN2b m=1 w=720.00n l=130.00n ng=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 350 1220 330 {lab=Y}
C {lab_pin.sym} 1220 330 0 1 {name=l45 sig_type=std_logic lab=Y}
N 1180 380 1160 380 {lab=N1}
C {lab_pin.sym} 1160 380 0 0 {name=l46 sig_type=std_logic lab=N1}
N 1220 410 1220 430 {lab=N3}
C {lab_pin.sym} 1220 430 0 1 {name=l47 sig_type=std_logic lab=N3}
N 1220 380 1310 380 {lab=VSS}
C {lab_pin.sym} 1310 380 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 380 0 0 {name=MN3a m=1 w=720.00n l=130.00n ng=1 model=sg13_lv_nmos spiceprefix=X}
N 1500 350 1500 330 {lab=N3}
C {lab_pin.sym} 1500 330 0 1 {name=l49 sig_type=std_logic lab=N3}
N 1460 380 1440 380 {lab=B}
C {lab_pin.sym} 1440 380 0 0 {name=l50 sig_type=std_logic lab=B}
N 1500 410 1500 430 {lab=VSS}
C {lab_pin.sym} 1500 430 0 1 {name=l51 sig_type=std_logic lab=VSS}
N 1500 380 1590 380 {lab=VSS}
C {lab_pin.sym} 1590 380 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 380 0 0 {name=MN3b m=1 w=720.00n l=130.00n ng=1 model=sg13_lv_nmos spiceprefix=X}
N 1780 350 1780 330 {lab=N3}
C {lab_pin.sym} 1780 330 0 1 {name=l53 sig_type=std_logic lab=N3}
N 1740 380 1720 380 {lab=B}
C {lab_pin.sym} 1720 380 0 0 {name=l54 sig_type=std_logic lab=B}
N 1780 410 1780 430 {lab=VSS}
C {lab_pin.sym} 1780 430 0 1 {name=l55 sig_type=std_logic lab=VSS}
N 1780 380 1870 380 {lab=VSS}
C {lab_pin.sym} 1870 380 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 380 0 0 {name=MN4a m=1 w=720.00n l=130.00n ng=1 model=sg13_lv_nmos spiceprefix=X}
N 2060 350 2060 330 {lab=N3}
C {lab_pin.sym} 2060 330 0 1 {name=l57 sig_type=std_logic lab=N3}
N 2020 380 2000 380 {lab=A}
C {lab_pin.sym} 2000 380 0 0 {name=l58 sig_type=std_logic lab=A}
N 2060 410 2060 430 {lab=VSS}
C {lab_pin.sym} 2060 430 0 1 {name=l59 sig_type=std_logic lab=VSS}
N 2060 380 2150 380 {lab=VSS}
C {lab_pin.sym} 2150 380 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 380 0 0 {name=MN4b m=1 w=720.00n l=130.00n ng=1 model=sg13_lv_nmos spiceprefix=X}
N 2340 350 2340 330 {lab=N3}
C {lab_pin.sym} 2340 330 0 1 {name=l61 sig_type=std_logic lab=N3}
N 2300 380 2280 380 {lab=A}
C {lab_pin.sym} 2280 380 0 0 {name=l62 sig_type=std_logic lab=A}
N 2340 410 2340 430 {lab=VSS}
C {lab_pin.sym} 2340 430 0 1 {name=l63 sig_type=std_logic lab=VSS}
N 2340 380 2430 380 {lab=VSS}
C {lab_pin.sym} 2430 380 0 1 {name=l64 sig_type=std_logic lab=VSS}
