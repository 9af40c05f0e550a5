magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797420694
<< checkpaint >>
rect -1680 2834 2584 2960
rect -2048 -1260 2584 2834
rect -2048 -1650 2448 -1260
rect -2000 -1922 2448 -1650
rect -2000 -2044 2384 -1922
<< nwell >>
rect -48 350 432 834
<< psubdiff >>
rect 0 16 384 30
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 384 16
rect 0 -30 384 -16
<< nsubdiff >>
rect 0 772 384 786
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 384 772
rect 0 726 384 740
<< psubdiffcont >>
rect 32 -16 64 16
rect 128 -16 160 16
rect 224 -16 256 16
rect 320 -16 352 16
<< nsubdiffcont >>
rect 32 740 64 772
rect 128 740 160 772
rect 224 740 256 772
rect 320 740 352 772
<< poly >>
rect 128 367 154 412
rect 68 353 154 367
rect 68 321 82 353
rect 114 321 154 353
rect 68 307 154 321
rect 128 262 154 307
rect 230 398 256 412
rect 230 384 316 398
rect 230 352 270 384
rect 302 352 316 384
rect 230 338 316 352
rect 230 262 256 338
<< polycont >>
rect 82 321 114 353
rect 270 352 302 384
<< metal1 >>
rect 0 772 384 800
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 384 772
rect 0 712 384 740
rect 64 426 116 712
rect 268 426 320 712
rect 72 353 124 380
rect 72 321 82 353
rect 114 321 124 353
rect 72 294 124 321
rect 166 316 218 426
rect 254 384 360 390
rect 254 352 270 384
rect 302 352 360 384
rect 166 284 320 316
rect 64 44 116 248
rect 268 128 320 284
rect 0 16 384 44
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 384 16
rect 0 -44 384 -16
use sg13_lv_nmos_CCWFGS  MN
timestamp 0
transform 1 0 192 0 1 188
box -132 -110 132 110
use sg13_lv_pmos_JD6H7U  MP
timestamp 0
transform 1 0 192 0 1 524
box -194 -174 194 174
<< labels >>
rlabel metal1 254 352 360 390 0 A
port 1 nsew signal input
rlabel metal1 166 294 218 380 0 Y
port 2 nsew signal output
rlabel metal1 72 294 124 380 0 EN
port 3 nsew signal input
rlabel metal1 0 712 384 800 0 VDD
port 4 nsew power bidirectional
rlabel metal1 0 -44 384 44 0 VSS
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 384 756
string MASKHINTS_PSD -14 352 398 720 -14 -36 398 36
<< end >>
