magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 -44 192 44
use sg13g2_inv_1 sg13g2_inv_1_0 /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/mag
timestamp 0
transform 1 0 0 0 1 0
box 0 0 288 756
<< end >>
