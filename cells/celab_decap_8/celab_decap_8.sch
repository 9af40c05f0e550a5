v {xschem version=3.4.7 file_version=1.2
* celab13: generated from the cell's CDL by bin/celab schematic; regenerate it, do not edit
}
G {}
K {}
V {}
S {}
E {}
T {celab_decap_8} 0 -160 0 0 0.6 0.6 {}
T {from celab_decap_8.cdl:
NMOS gate on VDD, PMOS gate on VSS; W = T(decap8_wn) / T(decap8_wp),
L = gate length that 7 sites leave between the contact columns.} 0 -110 0 0 0.25 0.25 {layer=8}
C {iopin.sym} 80 80 0 0 {name=p1 lab=VDD}
C {iopin.sym} 80 120 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 80 0 0 {name=MP0 m=1 w=1.12u l=2.44u ng=1 model=sg13_lv_pmos spiceprefix=X}
N 380 110 380 130 {lab=VDD}
C {lab_pin.sym} 380 130 0 1 {name=l1 sig_type=std_logic lab=VDD}
N 340 80 320 80 {lab=VSS}
C {lab_pin.sym} 320 80 0 0 {name=l2 sig_type=std_logic lab=VSS}
N 380 50 380 30 {lab=VDD}
C {lab_pin.sym} 380 30 0 1 {name=l3 sig_type=std_logic lab=VDD}
N 380 80 470 80 {lab=VDD}
C {lab_pin.sym} 470 80 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 340 0 0 {name=MN0 m=1 w=420.00n l=2.44u ng=1 model=sg13_lv_nmos spiceprefix=X}
N 380 310 380 290 {lab=VSS}
C {lab_pin.sym} 380 290 0 1 {name=l5 sig_type=std_logic lab=VSS}
N 340 340 320 340 {lab=VDD}
C {lab_pin.sym} 320 340 0 0 {name=l6 sig_type=std_logic lab=VDD}
N 380 370 380 390 {lab=VSS}
C {lab_pin.sym} 380 390 0 1 {name=l7 sig_type=std_logic lab=VSS}
N 380 340 470 340 {lab=VSS}
C {lab_pin.sym} 470 340 0 1 {name=l8 sig_type=std_logic lab=VSS}
