v {xschem version=3.4.7 file_version=1.2
* celab13: generated from the cell's CDL by bin/celab schematic; regenerate it, do not edit
}
G {}
K {}
V {}
S {}
E {}
T {celab_alarm_2} 0 -160 0 0 0.6 0.6 {}
T {from celab_alarm_2.cdl:
Sticky alarm, x2 drive: cross-coupled NAND2 pair, every device doubled.
Q = !(SET_B & Q_N), Q_N = !(RESET_B & Q).
Series stacks as drawn: input device next to the output, feedback device
next to VSS (KLayout LVS does not swap series devices); each NAND's two
stacks have their own middle node (net1a/net1b, net2a/net2b).} 0 -110 0 0 0.25 0.25 {layer=8}
C {opin.sym} 80 140 0 0 {name=p1 lab=Q}
C {opin.sym} 80 180 0 0 {name=p2 lab=Q_N}
C {ipin.sym} 80 220 0 0 {name=p3 lab=RESET_B}
C {ipin.sym} 80 260 0 0 {name=p4 lab=SET_B}
C {iopin.sym} 80 300 0 0 {name=p5 lab=VDD}
C {iopin.sym} 80 340 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 140 0 0 {name=MP0a m=1 w=1.00u l=130.00n ng=1 model=sg13_lv_pmos spiceprefix=X}
N 380 170 380 190 {lab=Q}
C {lab_pin.sym} 380 190 0 1 {name=l1 sig_type=std_logic lab=Q}
N 340 140 320 140 {lab=SET_B}
C {lab_pin.sym} 320 140 0 0 {name=l2 sig_type=std_logic lab=SET_B}
N 380 110 380 90 {lab=VDD}
C {lab_pin.sym} 380 90 0 1 {name=l3 sig_type=std_logic lab=VDD}
N 380 140 470 140 {lab=VDD}
C {lab_pin.sym} 470 140 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 140 0 0 {name=MP0b m=1 w=1.00u l=130.00n ng=1 model=sg13_lv_pmos spiceprefix=X}
N 660 170 660 190 {lab=Q}
C {lab_pin.sym} 660 190 0 1 {name=l5 sig_type=std_logic lab=Q}
N 620 140 600 140 {lab=SET_B}
C {lab_pin.sym} 600 140 0 0 {name=l6 sig_type=std_logic lab=SET_B}
N 660 110 660 90 {lab=VDD}
C {lab_pin.sym} 660 90 0 1 {name=l7 sig_type=std_logic lab=VDD}
N 660 140 750 140 {lab=VDD}
C {lab_pin.sym} 750 140 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 140 0 0 {name=MP1a m=1 w=1.00u l=130.00n ng=1 model=sg13_lv_pmos spiceprefix=X}
N 940 170 940 190 {lab=Q}
C {lab_pin.sym} 940 190 0 1 {name=l9 sig_type=std_logic lab=Q}
N 900 140 880 140 {lab=Q_N}
C {lab_pin.sym} 880 140 0 0 {name=l10 sig_type=std_logic lab=Q_N}
N 940 110 940 90 {lab=VDD}
C {lab_pin.sym} 940 90 0 1 {name=l11 sig_type=std_logic lab=VDD}
N 940 140 1030 140 {lab=VDD}
C {lab_pin.sym} 1030 140 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 140 0 0 {name=MP1b m=1 w=1.00u l=130.00n ng=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 170 1220 190 {lab=Q}
C {lab_pin.sym} 1220 190 0 1 {name=l13 sig_type=std_logic lab=Q}
N 1180 140 1160 140 {lab=Q_N}
C {lab_pin.sym} 1160 140 0 0 {name=l14 sig_type=std_logic lab=Q_N}
N 1220 110 1220 90 {lab=VDD}
C {lab_pin.sym} 1220 90 0 1 {name=l15 sig_type=std_logic lab=VDD}
N 1220 140 1310 140 {lab=VDD}
C {lab_pin.sym} 1310 140 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 140 0 0 {name=MP2a m=1 w=1.00u l=130.00n ng=1 model=sg13_lv_pmos spiceprefix=X}
N 1500 170 1500 190 {lab=Q_N}
C {lab_pin.sym} 1500 190 0 1 {name=l17 sig_type=std_logic lab=Q_N}
N 1460 140 1440 140 {lab=Q}
C {lab_pin.sym} 1440 140 0 0 {name=l18 sig_type=std_logic lab=Q}
N 1500 110 1500 90 {lab=VDD}
C {lab_pin.sym} 1500 90 0 1 {name=l19 sig_type=std_logic lab=VDD}
N 1500 140 1590 140 {lab=VDD}
C {lab_pin.sym} 1590 140 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 140 0 0 {name=MP2b m=1 w=1.00u l=130.00n ng=1 model=sg13_lv_pmos spiceprefix=X}
N 1780 170 1780 190 {lab=Q_N}
C {lab_pin.sym} 1780 190 0 1 {name=l21 sig_type=std_logic lab=Q_N}
N 1740 140 1720 140 {lab=Q}
C {lab_pin.sym} 1720 140 0 0 {name=l22 sig_type=std_logic lab=Q}
N 1780 110 1780 90 {lab=VDD}
C {lab_pin.sym} 1780 90 0 1 {name=l23 sig_type=std_logic lab=VDD}
N 1780 140 1870 140 {lab=VDD}
C {lab_pin.sym} 1870 140 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 140 0 0 {name=MP3a m=1 w=1.00u l=130.00n ng=1 model=sg13_lv_pmos spiceprefix=X}
N 2060 170 2060 190 {lab=Q_N}
C {lab_pin.sym} 2060 190 0 1 {name=l25 sig_type=std_logic lab=Q_N}
N 2020 140 2000 140 {lab=RESET_B}
C {lab_pin.sym} 2000 140 0 0 {name=l26 sig_type=std_logic lab=RESET_B}
N 2060 110 2060 90 {lab=VDD}
C {lab_pin.sym} 2060 90 0 1 {name=l27 sig_type=std_logic lab=VDD}
N 2060 140 2150 140 {lab=VDD}
C {lab_pin.sym} 2150 140 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 140 0 0 {name=MP3b m=1 w=1.00u l=130.00n ng=1 model=sg13_lv_pmos spiceprefix=X}
N 2340 170 2340 190 {lab=Q_N}
C {lab_pin.sym} 2340 190 0 1 {name=l29 sig_type=std_logic lab=Q_N}
N 2300 140 2280 140 {lab=RESET_B}
C {lab_pin.sym} 2280 140 0 0 {name=l30 sig_type=std_logic lab=RESET_B}
N 2340 110 2340 90 {lab=VDD}
C {lab_pin.sym} 2340 90 0 1 {name=l31 sig_type=std_logic lab=VDD}
N 2340 140 2430 140 {lab=VDD}
C {lab_pin.sym} 2430 140 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 400 0 0 {name=MN0a m=1 w=740.00n l=130.00n ng=1 model=sg13_lv_nmos spiceprefix=X}
N 380 370 380 350 {lab=Q}
C {lab_pin.sym} 380 350 0 1 {name=l33 sig_type=std_logic lab=Q}
N 340 400 320 400 {lab=SET_B}
C {lab_pin.sym} 320 400 0 0 {name=l34 sig_type=std_logic lab=SET_B}
N 380 430 380 450 {lab=net1a}
C {lab_pin.sym} 380 450 0 1 {name=l35 sig_type=std_logic lab=net1a}
N 380 400 470 400 {lab=VSS}
C {lab_pin.sym} 470 400 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 400 0 0 {name=MN1a m=1 w=740.00n l=130.00n ng=1 model=sg13_lv_nmos spiceprefix=X}
N 660 370 660 350 {lab=net1a}
C {lab_pin.sym} 660 350 0 1 {name=l37 sig_type=std_logic lab=net1a}
N 620 400 600 400 {lab=Q_N}
C {lab_pin.sym} 600 400 0 0 {name=l38 sig_type=std_logic lab=Q_N}
N 660 430 660 450 {lab=VSS}
C {lab_pin.sym} 660 450 0 1 {name=l39 sig_type=std_logic lab=VSS}
N 660 400 750 400 {lab=VSS}
C {lab_pin.sym} 750 400 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 400 0 0 {name=MN0b m=1 w=740.00n l=130.00n ng=1 model=sg13_lv_nmos spiceprefix=X}
N 940 370 940 350 {lab=Q}
C {lab_pin.sym} 940 350 0 1 {name=l41 sig_type=std_logic lab=Q}
N 900 400 880 400 {lab=SET_B}
C {lab_pin.sym} 880 400 0 0 {name=l42 sig_type=std_logic lab=SET_B}
N 940 430 940 450 {lab=net1b}
C {lab_pin.sym} 940 450 0 1 {name=l43 sig_type=std_logic lab=net1b}
N 940 400 1030 400 {lab=VSS}
C {lab_pin.sym} 1030 400 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MN1b m=1 w=740.00n l=130.00n ng=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 370 1220 350 {lab=net1b}
C {lab_pin.sym} 1220 350 0 1 {name=l45 sig_type=std_logic lab=net1b}
N 1180 400 1160 400 {lab=Q_N}
C {lab_pin.sym} 1160 400 0 0 {name=l46 sig_type=std_logic lab=Q_N}
N 1220 430 1220 450 {lab=VSS}
C {lab_pin.sym} 1220 450 0 1 {name=l47 sig_type=std_logic lab=VSS}
N 1220 400 1310 400 {lab=VSS}
C {lab_pin.sym} 1310 400 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 400 0 0 {name=MN2a m=1 w=740.00n l=130.00n ng=1 model=sg13_lv_nmos spiceprefix=X}
N 1500 370 1500 350 {lab=Q_N}
C {lab_pin.sym} 1500 350 0 1 {name=l49 sig_type=std_logic lab=Q_N}
N 1460 400 1440 400 {lab=RESET_B}
C {lab_pin.sym} 1440 400 0 0 {name=l50 sig_type=std_logic lab=RESET_B}
N 1500 430 1500 450 {lab=net2a}
C {lab_pin.sym} 1500 450 0 1 {name=l51 sig_type=std_logic lab=net2a}
N 1500 400 1590 400 {lab=VSS}
C {lab_pin.sym} 1590 400 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 400 0 0 {name=MN3a m=1 w=740.00n l=130.00n ng=1 model=sg13_lv_nmos spiceprefix=X}
N 1780 370 1780 350 {lab=net2a}
C {lab_pin.sym} 1780 350 0 1 {name=l53 sig_type=std_logic lab=net2a}
N 1740 400 1720 400 {lab=Q}
C {lab_pin.sym} 1720 400 0 0 {name=l54 sig_type=std_logic lab=Q}
N 1780 430 1780 450 {lab=VSS}
C {lab_pin.sym} 1780 450 0 1 {name=l55 sig_type=std_logic lab=VSS}
N 1780 400 1870 400 {lab=VSS}
C {lab_pin.sym} 1870 400 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 400 0 0 {name=MN2b m=1 w=740.00n l=130.00n ng=1 model=sg13_lv_nmos spiceprefix=X}
N 2060 370 2060 350 {lab=Q_N}
C {lab_pin.sym} 2060 350 0 1 {name=l57 sig_type=std_logic lab=Q_N}
N 2020 400 2000 400 {lab=RESET_B}
C {lab_pin.sym} 2000 400 0 0 {name=l58 sig_type=std_logic lab=RESET_B}
N 2060 430 2060 450 {lab=net2b}
C {lab_pin.sym} 2060 450 0 1 {name=l59 sig_type=std_logic lab=net2b}
N 2060 400 2150 400 {lab=VSS}
C {lab_pin.sym} 2150 400 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 400 0 0 {name=MN3b m=1 w=740.00n l=130.00n ng=1 model=sg13_lv_nmos spiceprefix=X}
N 2340 370 2340 350 {lab=net2b}
C {lab_pin.sym} 2340 350 0 1 {name=l61 sig_type=std_logic lab=net2b}
N 2300 400 2280 400 {lab=Q}
C {lab_pin.sym} 2280 400 0 0 {name=l62 sig_type=std_logic lab=Q}
N 2340 430 2340 450 {lab=VSS}
C {lab_pin.sym} 2340 450 0 1 {name=l63 sig_type=std_logic lab=VSS}
N 2340 400 2430 400 {lab=VSS}
C {lab_pin.sym} 2430 400 0 1 {name=l64 sig_type=std_logic lab=VSS}
