magic
tech ihp-sg13g2
timestamp 1797380159
<< checkpaint >>
rect -1024 -825 1072 1417
rect -1000 -1022 1048 -825
<< nwell >>
rect -24 175 72 417
<< psubdiff >>
rect 9 126 39 133
rect 9 15 16 126
rect 0 -8 16 15
rect 32 15 39 126
rect 32 -8 48 15
rect 0 -15 48 -8
<< nsubdiff >>
rect 0 386 48 393
rect 0 363 16 386
rect 9 213 16 363
rect 32 363 48 386
rect 32 213 39 363
rect 9 206 39 213
<< psubdiffcont >>
rect 16 -8 32 126
<< nsubdiffcont >>
rect 16 213 32 386
<< metal1 >>
rect 0 386 48 400
rect 0 356 16 386
rect 32 356 48 386
rect 16 208 32 213
rect 16 126 32 131
rect 0 -8 16 22
rect 32 -8 48 22
rect 0 -22 48 -8
<< labels >>
rlabel metal1 0 356 48 400 0 VDD
port 1 nsew power bidirectional
rlabel metal1 0 -22 48 22 0 VSS
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 48 378
string MASKHINTS_PSD
<< end >>
