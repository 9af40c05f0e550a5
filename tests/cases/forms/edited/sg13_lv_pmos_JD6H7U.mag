magic
tech ihp-sg13g2
timestamp 1797420694
<< checkpaint >>
rect -1097 -1087 1097 1087
<< nwell >>
rect -97 -87 97 87
<< pmos >>
rect -32 -56 -19 56
rect 19 -56 32 56
<< pdiff >>
rect -66 49 -32 56
rect -66 -49 -59 49
rect -43 -49 -32 49
rect -66 -56 -32 -49
rect -19 49 19 56
rect -19 -49 -8 49
rect 8 -49 19 49
rect -19 -56 19 -49
rect 32 49 66 56
rect 32 -49 43 49
rect 59 -49 66 49
rect 32 -56 66 -49
<< pdiffc >>
rect -59 -49 -43 49
rect -8 -49 8 49
rect 43 -49 59 49
<< poly >>
rect -32 56 -19 74
rect 19 56 32 74
rect -32 -74 -19 -56
rect 19 -74 32 -56
<< metal1 >>
rect -64 -49 -59 49
rect -43 -49 -38 49
rect -13 -49 -8 49
rect 8 -49 13 49
rect 38 -49 43 49
rect 59 -49 64 49
<< properties >>
string gencell sg13_lv_pmos
string library sg13g2
string parameters w 1.12 l 0.13 m 1 nf 2 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 0 poverlap 0 doverlap 1 lmin 0.13 wmin 0.15 class mosfet compatible {sg13_lv_pmos sg13_hv_pmos} full_metal 1 conn_gates 0 gate_ring 0 ccols 1 viasrc 0 viadrn 0 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0 doports 0
<< end >>
