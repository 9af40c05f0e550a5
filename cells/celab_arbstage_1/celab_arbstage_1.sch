v {xschem version=3.4.7 file_version=1.2
* celab13: generated from the cell's CDL by bin/celab schematic; regenerate it, do not edit
}
G {}
K {}
V {}
S {}
E {}
T {celab_arbstage_1} 0 -160 0 0 0.6 0.6 {}
T {from celab_arbstage_1.cdl:
Arbiter-PUF switch: C=0 XA=A XB=B; C=1 XA=B XB=A.
CN = !C (two fingers, one each side of the centre line).
ZA = !(A & CN | B & C), XA = !ZA;  ZB = !(B & CN | A & C), XB = !ZB.
Series stacks as drawn: NMOS VSS-CN-n1-D0-Z and VSS-C-n2-D1-Z
(the select next to VSS, the data input next to Z); PMOS (D0 || CN)
from VDD to m, (D1 || C) from m to Z.} 0 -110 0 0 0.25 0.25 {layer=8}
C {opin.sym} 80 160 0 0 {name=p1 lab=XA}
C {opin.sym} 80 200 0 0 {name=p2 lab=XB}
C {ipin.sym} 80 240 0 0 {name=p3 lab=A}
C {ipin.sym} 80 280 0 0 {name=p4 lab=B}
C {ipin.sym} 80 320 0 0 {name=p5 lab=C}
C {iopin.sym} 80 360 0 0 {name=p6 lab=VDD}
C {iopin.sym} 80 400 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 160 0 0 {name=MPC0 m=1 w=1.12u l=130.00n ng=1 model=sg13_lv_pmos spiceprefix=X}
N 380 190 380 210 {lab=CN}
C {lab_pin.sym} 380 210 0 1 {name=l1 sig_type=std_logic lab=CN}
N 340 160 320 160 {lab=C}
C {lab_pin.sym} 320 160 0 0 {name=l2 sig_type=std_logic lab=C}
N 380 130 380 110 {lab=VDD}
C {lab_pin.sym} 380 110 0 1 {name=l3 sig_type=std_logic lab=VDD}
N 380 160 470 160 {lab=VDD}
C {lab_pin.sym} 470 160 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 160 0 0 {name=MPC1 m=1 w=1.12u l=130.00n ng=1 model=sg13_lv_pmos spiceprefix=X}
N 660 190 660 210 {lab=CN}
C {lab_pin.sym} 660 210 0 1 {name=l5 sig_type=std_logic lab=CN}
N 620 160 600 160 {lab=C}
C {lab_pin.sym} 600 160 0 0 {name=l6 sig_type=std_logic lab=C}
N 660 130 660 110 {lab=VDD}
C {lab_pin.sym} 660 110 0 1 {name=l7 sig_type=std_logic lab=VDD}
N 660 160 750 160 {lab=VDD}
C {lab_pin.sym} 750 160 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 160 0 0 {name=MPA0 m=1 w=1.12u l=130.00n ng=1 model=sg13_lv_pmos spiceprefix=X}
N 940 190 940 210 {lab=MA}
C {lab_pin.sym} 940 210 0 1 {name=l9 sig_type=std_logic lab=MA}
N 900 160 880 160 {lab=CN}
C {lab_pin.sym} 880 160 0 0 {name=l10 sig_type=std_logic lab=CN}
N 940 130 940 110 {lab=VDD}
C {lab_pin.sym} 940 110 0 1 {name=l11 sig_type=std_logic lab=VDD}
N 940 160 1030 160 {lab=VDD}
C {lab_pin.sym} 1030 160 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 160 0 0 {name=MPA1 m=1 w=1.12u l=130.00n ng=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 190 1220 210 {lab=MA}
C {lab_pin.sym} 1220 210 0 1 {name=l13 sig_type=std_logic lab=MA}
N 1180 160 1160 160 {lab=A}
C {lab_pin.sym} 1160 160 0 0 {name=l14 sig_type=std_logic lab=A}
N 1220 130 1220 110 {lab=VDD}
C {lab_pin.sym} 1220 110 0 1 {name=l15 sig_type=std_logic lab=VDD}
N 1220 160 1310 160 {lab=VDD}
C {lab_pin.sym} 1310 160 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 160 0 0 {name=MPA2 m=1 w=1.12u l=130.00n ng=1 model=sg13_lv_pmos spiceprefix=X}
N 1500 190 1500 210 {lab=ZA}
C {lab_pin.sym} 1500 210 0 1 {name=l17 sig_type=std_logic lab=ZA}
N 1460 160 1440 160 {lab=B}
C {lab_pin.sym} 1440 160 0 0 {name=l18 sig_type=std_logic lab=B}
N 1500 130 1500 110 {lab=MA}
C {lab_pin.sym} 1500 110 0 1 {name=l19 sig_type=std_logic lab=MA}
N 1500 160 1590 160 {lab=VDD}
C {lab_pin.sym} 1590 160 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 160 0 0 {name=MPA3 m=1 w=1.12u l=130.00n ng=1 model=sg13_lv_pmos spiceprefix=X}
N 1780 190 1780 210 {lab=ZA}
C {lab_pin.sym} 1780 210 0 1 {name=l21 sig_type=std_logic lab=ZA}
N 1740 160 1720 160 {lab=C}
C {lab_pin.sym} 1720 160 0 0 {name=l22 sig_type=std_logic lab=C}
N 1780 130 1780 110 {lab=MA}
C {lab_pin.sym} 1780 110 0 1 {name=l23 sig_type=std_logic lab=MA}
N 1780 160 1870 160 {lab=VDD}
C {lab_pin.sym} 1870 160 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 160 0 0 {name=MPA4 m=1 w=1.12u l=130.00n ng=1 model=sg13_lv_pmos spiceprefix=X}
N 2060 190 2060 210 {lab=XA}
C {lab_pin.sym} 2060 210 0 1 {name=l25 sig_type=std_logic lab=XA}
N 2020 160 2000 160 {lab=ZA}
C {lab_pin.sym} 2000 160 0 0 {name=l26 sig_type=std_logic lab=ZA}
N 2060 130 2060 110 {lab=VDD}
C {lab_pin.sym} 2060 110 0 1 {name=l27 sig_type=std_logic lab=VDD}
N 2060 160 2150 160 {lab=VDD}
C {lab_pin.sym} 2150 160 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 160 0 0 {name=MPB0 m=1 w=1.12u l=130.00n ng=1 model=sg13_lv_pmos spiceprefix=X}
N 2340 190 2340 210 {lab=MB}
C {lab_pin.sym} 2340 210 0 1 {name=l29 sig_type=std_logic lab=MB}
N 2300 160 2280 160 {lab=CN}
C {lab_pin.sym} 2280 160 0 0 {name=l30 sig_type=std_logic lab=CN}
N 2340 130 2340 110 {lab=VDD}
C {lab_pin.sym} 2340 110 0 1 {name=l31 sig_type=std_logic lab=VDD}
N 2340 160 2430 160 {lab=VDD}
C {lab_pin.sym} 2430 160 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 420 0 0 {name=MPB1 m=1 w=1.12u l=130.00n ng=1 model=sg13_lv_pmos spiceprefix=X}
N 380 450 380 470 {lab=MB}
C {lab_pin.sym} 380 470 0 1 {name=l33 sig_type=std_logic lab=MB}
N 340 420 320 420 {lab=B}
C {lab_pin.sym} 320 420 0 0 {name=l34 sig_type=std_logic lab=B}
N 380 390 380 370 {lab=VDD}
C {lab_pin.sym} 380 370 0 1 {name=l35 sig_type=std_logic lab=VDD}
N 380 420 470 420 {lab=VDD}
C {lab_pin.sym} 470 420 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 420 0 0 {name=MPB2 m=1 w=1.12u l=130.00n ng=1 model=sg13_lv_pmos spiceprefix=X}
N 660 450 660 470 {lab=ZB}
C {lab_pin.sym} 660 470 0 1 {name=l37 sig_type=std_logic lab=ZB}
N 620 420 600 420 {lab=A}
C {lab_pin.sym} 600 420 0 0 {name=l38 sig_type=std_logic lab=A}
N 660 390 660 370 {lab=MB}
C {lab_pin.sym} 660 370 0 1 {name=l39 sig_type=std_logic lab=MB}
N 660 420 750 420 {lab=VDD}
C {lab_pin.sym} 750 420 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 420 0 0 {name=MPB3 m=1 w=1.12u l=130.00n ng=1 model=sg13_lv_pmos spiceprefix=X}
N 940 450 940 470 {lab=ZB}
C {lab_pin.sym} 940 470 0 1 {name=l41 sig_type=std_logic lab=ZB}
N 900 420 880 420 {lab=C}
C {lab_pin.sym} 880 420 0 0 {name=l42 sig_type=std_logic lab=C}
N 940 390 940 370 {lab=MB}
C {lab_pin.sym} 940 370 0 1 {name=l43 sig_type=std_logic lab=MB}
N 940 420 1030 420 {lab=VDD}
C {lab_pin.sym} 1030 420 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 420 0 0 {name=MPB4 m=1 w=1.12u l=130.00n ng=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 450 1220 470 {lab=XB}
C {lab_pin.sym} 1220 470 0 1 {name=l45 sig_type=std_logic lab=XB}
N 1180 420 1160 420 {lab=ZB}
C {lab_pin.sym} 1160 420 0 0 {name=l46 sig_type=std_logic lab=ZB}
N 1220 390 1220 370 {lab=VDD}
C {lab_pin.sym} 1220 370 0 1 {name=l47 sig_type=std_logic lab=VDD}
N 1220 420 1310 420 {lab=VDD}
C {lab_pin.sym} 1310 420 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 680 0 0 {name=MNC0 m=1 w=740.00n l=130.00n ng=1 model=sg13_lv_nmos spiceprefix=X}
N 380 650 380 630 {lab=CN}
C {lab_pin.sym} 380 630 0 1 {name=l49 sig_type=std_logic lab=CN}
N 340 680 320 680 {lab=C}
C {lab_pin.sym} 320 680 0 0 {name=l50 sig_type=std_logic lab=C}
N 380 710 380 730 {lab=VSS}
C {lab_pin.sym} 380 730 0 1 {name=l51 sig_type=std_logic lab=VSS}
N 380 680 470 680 {lab=VSS}
C {lab_pin.sym} 470 680 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 680 0 0 {name=MNC1 m=1 w=740.00n l=130.00n ng=1 model=sg13_lv_nmos spiceprefix=X}
N 660 650 660 630 {lab=CN}
C {lab_pin.sym} 660 630 0 1 {name=l53 sig_type=std_logic lab=CN}
N 620 680 600 680 {lab=C}
C {lab_pin.sym} 600 680 0 0 {name=l54 sig_type=std_logic lab=C}
N 660 710 660 730 {lab=VSS}
C {lab_pin.sym} 660 730 0 1 {name=l55 sig_type=std_logic lab=VSS}
N 660 680 750 680 {lab=VSS}
C {lab_pin.sym} 750 680 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 680 0 0 {name=MNA0 m=1 w=740.00n l=130.00n ng=1 model=sg13_lv_nmos spiceprefix=X}
N 940 650 940 630 {lab=NA1}
C {lab_pin.sym} 940 630 0 1 {name=l57 sig_type=std_logic lab=NA1}
N 900 680 880 680 {lab=CN}
C {lab_pin.sym} 880 680 0 0 {name=l58 sig_type=std_logic lab=CN}
N 940 710 940 730 {lab=VSS}
C {lab_pin.sym} 940 730 0 1 {name=l59 sig_type=std_logic lab=VSS}
N 940 680 1030 680 {lab=VSS}
C {lab_pin.sym} 1030 680 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 680 0 0 {name=MNA1 m=1 w=740.00n l=130.00n ng=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 650 1220 630 {lab=ZA}
C {lab_pin.sym} 1220 630 0 1 {name=l61 sig_type=std_logic lab=ZA}
N 1180 680 1160 680 {lab=A}
C {lab_pin.sym} 1160 680 0 0 {name=l62 sig_type=std_logic lab=A}
N 1220 710 1220 730 {lab=NA1}
C {lab_pin.sym} 1220 730 0 1 {name=l63 sig_type=std_logic lab=NA1}
N 1220 680 1310 680 {lab=VSS}
C {lab_pin.sym} 1310 680 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 680 0 0 {name=MNA2 m=1 w=740.00n l=130.00n ng=1 model=sg13_lv_nmos spiceprefix=X}
N 1500 650 1500 630 {lab=NA2}
C {lab_pin.sym} 1500 630 0 1 {name=l65 sig_type=std_logic lab=NA2}
N 1460 680 1440 680 {lab=C}
C {lab_pin.sym} 1440 680 0 0 {name=l66 sig_type=std_logic lab=C}
N 1500 710 1500 730 {lab=VSS}
C {lab_pin.sym} 1500 730 0 1 {name=l67 sig_type=std_logic lab=VSS}
N 1500 680 1590 680 {lab=VSS}
C {lab_pin.sym} 1590 680 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 680 0 0 {name=MNA3 m=1 w=740.00n l=130.00n ng=1 model=sg13_lv_nmos spiceprefix=X}
N 1780 650 1780 630 {lab=ZA}
C {lab_pin.sym} 1780 630 0 1 {name=l69 sig_type=std_logic lab=ZA}
N 1740 680 1720 680 {lab=B}
C {lab_pin.sym} 1720 680 0 0 {name=l70 sig_type=std_logic lab=B}
N 1780 710 1780 730 {lab=NA2}
C {lab_pin.sym} 1780 730 0 1 {name=l71 sig_type=std_logic lab=NA2}
N 1780 680 1870 680 {lab=VSS}
C {lab_pin.sym} 1870 680 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 680 0 0 {name=MNA4 m=1 w=740.00n l=130.00n ng=1 model=sg13_lv_nmos spiceprefix=X}
N 2060 650 2060 630 {lab=XA}
C {lab_pin.sym} 2060 630 0 1 {name=l73 sig_type=std_logic lab=XA}
N 2020 680 2000 680 {lab=ZA}
C {lab_pin.sym} 2000 680 0 0 {name=l74 sig_type=std_logic lab=ZA}
N 2060 710 2060 730 {lab=VSS}
C {lab_pin.sym} 2060 730 0 1 {name=l75 sig_type=std_logic lab=VSS}
N 2060 680 2150 680 {lab=VSS}
C {lab_pin.sym} 2150 680 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 680 0 0 {name=MNB0 m=1 w=740.00n l=130.00n ng=1 model=sg13_lv_nmos spiceprefix=X}
N 2340 650 2340 630 {lab=NB1}
C {lab_pin.sym} 2340 630 0 1 {name=l77 sig_type=std_logic lab=NB1}
N 2300 680 2280 680 {lab=CN}
C {lab_pin.sym} 2280 680 0 0 {name=l78 sig_type=std_logic lab=CN}
N 2340 710 2340 730 {lab=VSS}
C {lab_pin.sym} 2340 730 0 1 {name=l79 sig_type=std_logic lab=VSS}
N 2340 680 2430 680 {lab=VSS}
C {lab_pin.sym} 2430 680 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 940 0 0 {name=MNB1 m=1 w=740.00n l=130.00n ng=1 model=sg13_lv_nmos spiceprefix=X}
N 380 910 380 890 {lab=ZB}
C {lab_pin.sym} 380 890 0 1 {name=l81 sig_type=std_logic lab=ZB}
N 340 940 320 940 {lab=B}
C {lab_pin.sym} 320 940 0 0 {name=l82 sig_type=std_logic lab=B}
N 380 970 380 990 {lab=NB1}
C {lab_pin.sym} 380 990 0 1 {name=l83 sig_type=std_logic lab=NB1}
N 380 940 470 940 {lab=VSS}
C {lab_pin.sym} 470 940 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 940 0 0 {name=MNB2 m=1 w=740.00n l=130.00n ng=1 model=sg13_lv_nmos spiceprefix=X}
N 660 910 660 890 {lab=NB2}
C {lab_pin.sym} 660 890 0 1 {name=l85 sig_type=std_logic lab=NB2}
N 620 940 600 940 {lab=C}
C {lab_pin.sym} 600 940 0 0 {name=l86 sig_type=std_logic lab=C}
N 660 970 660 990 {lab=VSS}
C {lab_pin.sym} 660 990 0 1 {name=l87 sig_type=std_logic lab=VSS}
N 660 940 750 940 {lab=VSS}
C {lab_pin.sym} 750 940 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 940 0 0 {name=MNB3 m=1 w=740.00n l=130.00n ng=1 model=sg13_lv_nmos spiceprefix=X}
N 940 910 940 890 {lab=ZB}
C {lab_pin.sym} 940 890 0 1 {name=l89 sig_type=std_logic lab=ZB}
N 900 940 880 940 {lab=A}
C {lab_pin.sym} 880 940 0 0 {name=l90 sig_type=std_logic lab=A}
N 940 970 940 990 {lab=NB2}
C {lab_pin.sym} 940 990 0 1 {name=l91 sig_type=std_logic lab=NB2}
N 940 940 1030 940 {lab=VSS}
C {lab_pin.sym} 1030 940 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 940 0 0 {name=MNB4 m=1 w=740.00n l=130.00n ng=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 910 1220 890 {lab=XB}
C {lab_pin.sym} 1220 890 0 1 {name=l93 sig_type=std_logic lab=XB}
N 1180 940 1160 940 {lab=ZB}
C {lab_pin.sym} 1160 940 0 0 {name=l94 sig_type=std_logic lab=ZB}
N 1220 970 1220 990 {lab=VSS}
C {lab_pin.sym} 1220 990 0 1 {name=l95 sig_type=std_logic lab=VSS}
N 1220 940 1310 940 {lab=VSS}
C {lab_pin.sym} 1310 940 0 1 {name=l96 sig_type=std_logic lab=VSS}
