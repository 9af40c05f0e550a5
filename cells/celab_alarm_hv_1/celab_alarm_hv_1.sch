v {xschem version=3.4.7 file_version=1.2
* celab13: generated from the cell's CDL by bin/celab schematic; regenerate it, do not edit
}
G {}
K {}
V {}
S {}
E {}
T {celab_alarm_hv_1} 0 -160 0 0 0.6 0.6 {}
T {from celab_alarm_hv_1.cdl:
Sticky alarm at 3.3 V: cross-coupled NAND2 pair of thick-oxide devices.
Q = !(SET_B & Q_N), Q_N = !(RESET_B & Q).
Series stacks as drawn: input device next to the output, feedback device
next to the shared VSS column (KLayout LVS does not swap series devices).} 0 -110 0 0 0.25 0.25 {layer=8}
C {opin.sym} 80 120 0 0 {name=p1 lab=Q}
C {opin.sym} 80 160 0 0 {name=p2 lab=Q_N}
C {ipin.sym} 80 200 0 0 {name=p3 lab=RESET_B}
C {ipin.sym} 80 240 0 0 {name=p4 lab=SET_B}
C {iopin.sym} 80 280 0 0 {name=p5 lab=VDD}
C {iopin.sym} 80 320 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 120 0 0 {name=MP0 m=1 w=1.48u l=450.00n ng=1 model=sg13_hv_pmos spiceprefix=X}
N 380 150 380 170 {lab=Q}
C {lab_pin.sym} 380 170 0 1 {name=l1 sig_type=std_logic lab=Q}
N 340 120 320 120 {lab=SET_B}
C {lab_pin.sym} 320 120 0 0 {name=l2 sig_type=std_logic lab=SET_B}
N 380 90 380 70 {lab=VDD}
C {lab_pin.sym} 380 70 0 1 {name=l3 sig_type=std_logic lab=VDD}
N 380 120 470 120 {lab=VDD}
C {lab_pin.sym} 470 120 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 120 0 0 {name=MP1 m=1 w=1.48u l=450.00n ng=1 model=sg13_hv_pmos spiceprefix=X}
N 660 150 660 170 {lab=Q}
C {lab_pin.sym} 660 170 0 1 {name=l5 sig_type=std_logic lab=Q}
N 620 120 600 120 {lab=Q_N}
C {lab_pin.sym} 600 120 0 0 {name=l6 sig_type=std_logic lab=Q_N}
N 660 90 660 70 {lab=VDD}
C {lab_pin.sym} 660 70 0 1 {name=l7 sig_type=std_logic lab=VDD}
N 660 120 750 120 {lab=VDD}
C {lab_pin.sym} 750 120 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 120 0 0 {name=MP2 m=1 w=1.48u l=450.00n ng=1 model=sg13_hv_pmos spiceprefix=X}
N 940 150 940 170 {lab=Q_N}
C {lab_pin.sym} 940 170 0 1 {name=l9 sig_type=std_logic lab=Q_N}
N 900 120 880 120 {lab=Q}
C {lab_pin.sym} 880 120 0 0 {name=l10 sig_type=std_logic lab=Q}
N 940 90 940 70 {lab=VDD}
C {lab_pin.sym} 940 70 0 1 {name=l11 sig_type=std_logic lab=VDD}
N 940 120 1030 120 {lab=VDD}
C {lab_pin.sym} 1030 120 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 120 0 0 {name=MP3 m=1 w=1.48u l=450.00n ng=1 model=sg13_hv_pmos spiceprefix=X}
N 1220 150 1220 170 {lab=Q_N}
C {lab_pin.sym} 1220 170 0 1 {name=l13 sig_type=std_logic lab=Q_N}
N 1180 120 1160 120 {lab=RESET_B}
C {lab_pin.sym} 1160 120 0 0 {name=l14 sig_type=std_logic lab=RESET_B}
N 1220 90 1220 70 {lab=VDD}
C {lab_pin.sym} 1220 70 0 1 {name=l15 sig_type=std_logic lab=VDD}
N 1220 120 1310 120 {lab=VDD}
C {lab_pin.sym} 1310 120 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 380 0 0 {name=MN0 m=1 w=740.00n l=450.00n ng=1 model=sg13_hv_nmos spiceprefix=X}
N 380 350 380 330 {lab=Q}
C {lab_pin.sym} 380 330 0 1 {name=l17 sig_type=std_logic lab=Q}
N 340 380 320 380 {lab=SET_B}
C {lab_pin.sym} 320 380 0 0 {name=l18 sig_type=std_logic lab=SET_B}
N 380 410 380 430 {lab=net1}
C {lab_pin.sym} 380 430 0 1 {name=l19 sig_type=std_logic lab=net1}
N 380 380 470 380 {lab=VSS}
C {lab_pin.sym} 470 380 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 380 0 0 {name=MN1 m=1 w=740.00n l=450.00n ng=1 model=sg13_hv_nmos spiceprefix=X}
N 660 350 660 330 {lab=net1}
C {lab_pin.sym} 660 330 0 1 {name=l21 sig_type=std_logic lab=net1}
N 620 380 600 380 {lab=Q_N}
C {lab_pin.sym} 600 380 0 0 {name=l22 sig_type=std_logic lab=Q_N}
N 660 410 660 430 {lab=VSS}
C {lab_pin.sym} 660 430 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 660 380 750 380 {lab=VSS}
C {lab_pin.sym} 750 380 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 380 0 0 {name=MN2 m=1 w=740.00n l=450.00n ng=1 model=sg13_hv_nmos spiceprefix=X}
N 940 350 940 330 {lab=Q_N}
C {lab_pin.sym} 940 330 0 1 {name=l25 sig_type=std_logic lab=Q_N}
N 900 380 880 380 {lab=RESET_B}
C {lab_pin.sym} 880 380 0 0 {name=l26 sig_type=std_logic lab=RESET_B}
N 940 410 940 430 {lab=net2}
C {lab_pin.sym} 940 430 0 1 {name=l27 sig_type=std_logic lab=net2}
N 940 380 1030 380 {lab=VSS}
C {lab_pin.sym} 1030 380 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 380 0 0 {name=MN3 m=1 w=740.00n l=450.00n ng=1 model=sg13_hv_nmos spiceprefix=X}
N 1220 350 1220 330 {lab=net2}
C {lab_pin.sym} 1220 330 0 1 {name=l29 sig_type=std_logic lab=net2}
N 1180 380 1160 380 {lab=Q}
C {lab_pin.sym} 1160 380 0 0 {name=l30 sig_type=std_logic lab=Q}
N 1220 410 1220 430 {lab=VSS}
C {lab_pin.sym} 1220 430 0 1 {name=l31 sig_type=std_logic lab=VSS}
N 1220 380 1310 380 {lab=VSS}
C {lab_pin.sym} 1310 380 0 1 {name=l32 sig_type=std_logic lab=VSS}
