v {xschem version=3.4.7 file_version=1.2
* celab13: generated from the cell's CDL by bin/celab schematic; regenerate it, do not edit
}
G {}
K {}
V {}
S {}
E {}
T {celab_glitch_1} 0 -160 0 0 0.6 0.6 {}
T {from celab_glitch_1.cdl:
Canary capture flop: positive-edge D flip-flop, no reset. Q = D at CLK rise.
Master: D is written into node MW through ONE NMOS pass device MN3 (gate
CN = !CLK); master inverter MN4/MP4 (M = !MW, NMOS-heavy, low trip point);
keeper MP1 (unclocked pull-up) and MN1/MN2 (pull-down, clocked by CLK: off
while the master is open). Writing a 1 depends on MN3 alone, whose
overdrive falls with VDD at its gate and its source: the capture of a 1
slows much faster than ordinary logic as VDD dips (the canary).
Slave: transmission gate MN5/MP5 (open while CLK = 1), weak long-channel
keeper MN6/MP6 (S = !Q), output inverter MN7/MP7 (Q = !S, kit x1).
Series stack as drawn: VSS - MN1 (M) - X1 - MN2 (CLK) - MW
(KLayout LVS does not swap series devices).} 0 -110 0 0 0.25 0.25 {layer=8}
C {opin.sym} 80 260 0 0 {name=p1 lab=Q}
C {ipin.sym} 80 300 0 0 {name=p2 lab=CLK}
C {ipin.sym} 80 340 0 0 {name=p3 lab=D}
C {iopin.sym} 80 380 0 0 {name=p4 lab=VDD}
C {iopin.sym} 80 420 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 260 0 0 {name=MP0 m=1 w=640.00n l=130.00n ng=1 model=sg13_lv_pmos spiceprefix=X}
N 380 290 380 310 {lab=CN}
C {lab_pin.sym} 380 310 0 1 {name=l1 sig_type=std_logic lab=CN}
N 340 260 320 260 {lab=CLK}
C {lab_pin.sym} 320 260 0 0 {name=l2 sig_type=std_logic lab=CLK}
N 380 230 380 210 {lab=VDD}
C {lab_pin.sym} 380 210 0 1 {name=l3 sig_type=std_logic lab=VDD}
N 380 260 470 260 {lab=VDD}
C {lab_pin.sym} 470 260 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 260 0 0 {name=MP1 m=1 w=300.00n l=130.00n ng=1 model=sg13_lv_pmos spiceprefix=X}
N 660 290 660 310 {lab=MW}
C {lab_pin.sym} 660 310 0 1 {name=l5 sig_type=std_logic lab=MW}
N 620 260 600 260 {lab=M}
C {lab_pin.sym} 600 260 0 0 {name=l6 sig_type=std_logic lab=M}
N 660 230 660 210 {lab=VDD}
C {lab_pin.sym} 660 210 0 1 {name=l7 sig_type=std_logic lab=VDD}
N 660 260 750 260 {lab=VDD}
C {lab_pin.sym} 750 260 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 260 0 0 {name=MP4 m=1 w=640.00n l=130.00n ng=1 model=sg13_lv_pmos spiceprefix=X}
N 940 290 940 310 {lab=M}
C {lab_pin.sym} 940 310 0 1 {name=l9 sig_type=std_logic lab=M}
N 900 260 880 260 {lab=MW}
C {lab_pin.sym} 880 260 0 0 {name=l10 sig_type=std_logic lab=MW}
N 940 230 940 210 {lab=VDD}
C {lab_pin.sym} 940 210 0 1 {name=l11 sig_type=std_logic lab=VDD}
N 940 260 1030 260 {lab=VDD}
C {lab_pin.sym} 1030 260 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=MP5 m=1 w=640.00n l=130.00n ng=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 290 1220 310 {lab=S}
C {lab_pin.sym} 1220 310 0 1 {name=l13 sig_type=std_logic lab=S}
N 1180 260 1160 260 {lab=CN}
C {lab_pin.sym} 1160 260 0 0 {name=l14 sig_type=std_logic lab=CN}
N 1220 230 1220 210 {lab=M}
C {lab_pin.sym} 1220 210 0 1 {name=l15 sig_type=std_logic lab=M}
N 1220 260 1310 260 {lab=VDD}
C {lab_pin.sym} 1310 260 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 260 0 0 {name=MP6 m=1 w=300.00n l=1.00u ng=1 model=sg13_lv_pmos spiceprefix=X}
N 1500 290 1500 310 {lab=S}
C {lab_pin.sym} 1500 310 0 1 {name=l17 sig_type=std_logic lab=S}
N 1460 260 1440 260 {lab=Q}
C {lab_pin.sym} 1440 260 0 0 {name=l18 sig_type=std_logic lab=Q}
N 1500 230 1500 210 {lab=VDD}
C {lab_pin.sym} 1500 210 0 1 {name=l19 sig_type=std_logic lab=VDD}
N 1500 260 1590 260 {lab=VDD}
C {lab_pin.sym} 1590 260 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 260 0 0 {name=MP7 m=1 w=1.12u l=130.00n ng=1 model=sg13_lv_pmos spiceprefix=X}
N 1780 290 1780 310 {lab=Q}
C {lab_pin.sym} 1780 310 0 1 {name=l21 sig_type=std_logic lab=Q}
N 1740 260 1720 260 {lab=S}
C {lab_pin.sym} 1720 260 0 0 {name=l22 sig_type=std_logic lab=S}
N 1780 230 1780 210 {lab=VDD}
C {lab_pin.sym} 1780 210 0 1 {name=l23 sig_type=std_logic lab=VDD}
N 1780 260 1870 260 {lab=VDD}
C {lab_pin.sym} 1870 260 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 520 0 0 {name=MN0 m=1 w=420.00n l=130.00n ng=1 model=sg13_lv_nmos spiceprefix=X}
N 380 490 380 470 {lab=CN}
C {lab_pin.sym} 380 470 0 1 {name=l25 sig_type=std_logic lab=CN}
N 340 520 320 520 {lab=CLK}
C {lab_pin.sym} 320 520 0 0 {name=l26 sig_type=std_logic lab=CLK}
N 380 550 380 570 {lab=VSS}
C {lab_pin.sym} 380 570 0 1 {name=l27 sig_type=std_logic lab=VSS}
N 380 520 470 520 {lab=VSS}
C {lab_pin.sym} 470 520 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 520 0 0 {name=MN1 m=1 w=420.00n l=130.00n ng=1 model=sg13_lv_nmos spiceprefix=X}
N 660 490 660 470 {lab=X1}
C {lab_pin.sym} 660 470 0 1 {name=l29 sig_type=std_logic lab=X1}
N 620 520 600 520 {lab=M}
C {lab_pin.sym} 600 520 0 0 {name=l30 sig_type=std_logic lab=M}
N 660 550 660 570 {lab=VSS}
C {lab_pin.sym} 660 570 0 1 {name=l31 sig_type=std_logic lab=VSS}
N 660 520 750 520 {lab=VSS}
C {lab_pin.sym} 750 520 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 520 0 0 {name=MN2 m=1 w=420.00n l=130.00n ng=1 model=sg13_lv_nmos spiceprefix=X}
N 940 490 940 470 {lab=MW}
C {lab_pin.sym} 940 470 0 1 {name=l33 sig_type=std_logic lab=MW}
N 900 520 880 520 {lab=CLK}
C {lab_pin.sym} 880 520 0 0 {name=l34 sig_type=std_logic lab=CLK}
N 940 550 940 570 {lab=X1}
C {lab_pin.sym} 940 570 0 1 {name=l35 sig_type=std_logic lab=X1}
N 940 520 1030 520 {lab=VSS}
C {lab_pin.sym} 1030 520 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=MN3 m=1 w=420.00n l=130.00n ng=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 490 1220 470 {lab=MW}
C {lab_pin.sym} 1220 470 0 1 {name=l37 sig_type=std_logic lab=MW}
N 1180 520 1160 520 {lab=CN}
C {lab_pin.sym} 1160 520 0 0 {name=l38 sig_type=std_logic lab=CN}
N 1220 550 1220 570 {lab=D}
C {lab_pin.sym} 1220 570 0 1 {name=l39 sig_type=std_logic lab=D}
N 1220 520 1310 520 {lab=VSS}
C {lab_pin.sym} 1310 520 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 520 0 0 {name=MN4 m=1 w=740.00n l=130.00n ng=1 model=sg13_lv_nmos spiceprefix=X}
N 1500 490 1500 470 {lab=M}
C {lab_pin.sym} 1500 470 0 1 {name=l41 sig_type=std_logic lab=M}
N 1460 520 1440 520 {lab=MW}
C {lab_pin.sym} 1440 520 0 0 {name=l42 sig_type=std_logic lab=MW}
N 1500 550 1500 570 {lab=VSS}
C {lab_pin.sym} 1500 570 0 1 {name=l43 sig_type=std_logic lab=VSS}
N 1500 520 1590 520 {lab=VSS}
C {lab_pin.sym} 1590 520 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 520 0 0 {name=MN5 m=1 w=420.00n l=130.00n ng=1 model=sg13_lv_nmos spiceprefix=X}
N 1780 490 1780 470 {lab=S}
C {lab_pin.sym} 1780 470 0 1 {name=l45 sig_type=std_logic lab=S}
N 1740 520 1720 520 {lab=CLK}
C {lab_pin.sym} 1720 520 0 0 {name=l46 sig_type=std_logic lab=CLK}
N 1780 550 1780 570 {lab=M}
C {lab_pin.sym} 1780 570 0 1 {name=l47 sig_type=std_logic lab=M}
N 1780 520 1870 520 {lab=VSS}
C {lab_pin.sym} 1870 520 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 520 0 0 {name=MN6 m=1 w=300.00n l=1.00u ng=1 model=sg13_lv_nmos spiceprefix=X}
N 2060 490 2060 470 {lab=S}
C {lab_pin.sym} 2060 470 0 1 {name=l49 sig_type=std_logic lab=S}
N 2020 520 2000 520 {lab=Q}
C {lab_pin.sym} 2000 520 0 0 {name=l50 sig_type=std_logic lab=Q}
N 2060 550 2060 570 {lab=VSS}
C {lab_pin.sym} 2060 570 0 1 {name=l51 sig_type=std_logic lab=VSS}
N 2060 520 2150 520 {lab=VSS}
C {lab_pin.sym} 2150 520 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 520 0 0 {name=MN7 m=1 w=740.00n l=130.00n ng=1 model=sg13_lv_nmos spiceprefix=X}
N 2340 490 2340 470 {lab=Q}
C {lab_pin.sym} 2340 470 0 1 {name=l53 sig_type=std_logic lab=Q}
N 2300 520 2280 520 {lab=S}
C {lab_pin.sym} 2280 520 0 0 {name=l54 sig_type=std_logic lab=S}
N 2340 550 2340 570 {lab=VSS}
C {lab_pin.sym} 2340 570 0 1 {name=l55 sig_type=std_logic lab=VSS}
N 2340 520 2430 520 {lab=VSS}
C {lab_pin.sym} 2430 520 0 1 {name=l56 sig_type=std_logic lab=VSS}
