magic
tech ihp-sg13g2
timestamp 1797380190
<< checkpaint >>
rect -1024 -825 1168 1417
rect -1000 -1022 1144 -825
<< nwell >>
rect -24 175 168 417
<< nmos >>
rect 46 59 98 133
<< pmos >>
rect 46 206 98 318
<< ndiff >>
rect 12 126 46 133
rect 12 66 19 126
rect 35 66 46 126
rect 12 59 46 66
rect 98 124 132 133
rect 98 66 109 124
rect 125 66 132 124
rect 98 59 132 66
<< pdiff >>
rect 12 311 46 318
rect 12 215 19 311
rect 35 215 46 311
rect 12 206 46 215
rect 98 311 132 318
rect 98 213 109 311
rect 125 213 132 311
rect 98 206 132 213
<< ndiffc >>
rect 19 66 35 126
rect 109 66 125 124
<< pdiffc >>
rect 19 215 35 311
rect 109 213 125 311
<< psubdiff >>
rect 0 8 144 15
rect 0 -8 16 8
rect 32 -8 64 8
rect 80 -8 112 8
rect 128 -8 144 8
rect 0 -15 144 -8
<< nsubdiff >>
rect 0 386 144 393
rect 0 370 16 386
rect 32 370 64 386
rect 80 370 112 386
rect 128 370 144 386
rect 0 363 144 370
<< psubdiffcont >>
rect 16 -8 32 8
rect 64 -8 80 8
rect 112 -8 128 8
<< nsubdiffcont >>
rect 16 370 32 386
rect 64 370 80 386
rect 112 370 128 386
<< poly >>
rect 46 318 98 336
rect 46 199 98 206
rect 37 192 98 199
rect 37 176 44 192
rect 60 188 98 192
rect 60 176 67 188
rect 37 169 67 176
rect 85 163 115 170
rect 85 151 92 163
rect 46 147 92 151
rect 108 147 115 163
rect 46 140 115 147
rect 46 133 98 140
rect 46 41 98 59
<< polycont >>
rect 44 176 60 192
rect 92 147 108 163
<< metal1 >>
rect 0 386 144 400
rect 0 370 16 386
rect 32 370 64 386
rect 80 370 112 386
rect 128 370 144 386
rect 0 356 144 370
rect 19 311 35 356
rect 19 210 35 215
rect 109 311 125 356
rect 19 176 44 192
rect 60 176 65 192
rect 19 126 35 176
rect 109 163 125 213
rect 87 147 92 163
rect 108 147 125 163
rect 19 22 35 66
rect 109 124 125 129
rect 109 22 125 66
rect 0 8 144 22
rect 0 -8 16 8
rect 32 -8 64 8
rect 80 -8 112 8
rect 128 -8 144 8
rect 0 -22 144 -8
<< labels >>
rlabel metal1 0 356 144 400 0 VDD
port 1 nsew power bidirectional
rlabel metal1 0 -22 144 22 0 VSS
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 144 378
string MASKHINTS_PSD
<< end >>
