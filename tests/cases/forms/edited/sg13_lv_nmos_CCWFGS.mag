magic
tech ihp-sg13g2
timestamp 1797420694
<< checkpaint >>
rect -1032 1037 1032 1055
rect -1066 -1037 1066 1037
rect -1032 -1055 1032 -1037
<< nmos >>
rect -32 -37 -19 37
rect 19 -37 32 37
<< ndiff >>
rect -66 30 -32 37
rect -66 -30 -59 30
rect -43 -30 -32 30
rect -66 -37 -32 -30
rect -19 30 19 37
rect -19 -30 -8 30
rect 8 -30 19 30
rect -19 -37 19 -30
rect 32 30 66 37
rect 32 -30 43 30
rect 59 -30 66 30
rect 32 -37 66 -30
<< ndiffc >>
rect -59 -30 -43 30
rect -8 -30 8 30
rect 43 -30 59 30
<< poly >>
rect -32 37 -19 55
rect 19 37 32 55
rect -32 -55 -19 -37
rect 19 -55 32 -37
<< metal1 >>
rect -64 -30 -59 30
rect -43 -30 -38 30
rect -13 -30 -8 30
rect 8 -30 13 30
rect 38 -30 43 30
rect 59 -30 64 30
<< properties >>
string gencell sg13_lv_nmos
string library sg13g2
string parameters w 1.0 l 0.13 m 1 nf 2 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 0 poverlap 0 doverlap 1 lmin 0.13 wmin 0.15 class mosfet compatible {sg13_lv_nmos sg13_hv_nmos} full_metal 1 conn_gates 0 gate_ring 0 doports 0 viasrc 0 viadrn 0 viagate 0 ccols 1 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
