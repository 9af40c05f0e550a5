#!/bin/sh
# sweep.sh corner temp vdd -- D->M delay with the master transparent (CLK = 0),
#   canary (celab_glitch_1, canary.inc) and a nominal kit-sized C2MOS flop (ff.inc),
#   D rising at 0.55 ns and falling at 5.55 ns (ideal 0.1 ns ramps), 50 % points.
# Run in a scratch folder holding a copy of the kit .spiceinit, canary.inc and ff.inc:
#   PDK=ihp-sg13g2 ./sweep.sh mos_tt 25 0.9 > d.sp && ngspice -b d.sp
# cr / cf: canary, D rise / fall; nr / nf: nominal; mwhi: canary MW just before D falls
c=$1; t=$2; v=$3
h=$(echo "$v/2" | bc -l)
cat <<E
* sweep $c $t $v
.lib cornerMOSlv.lib $c
.include canary.inc
.include ff.inc
.temp $t
.options nomod noacct
VDD vdd 0 $v
VCLK clk 0 0
VD d 0 PWL(0 0 0.5n 0 0.6n $v 5.5n $v 5.6n 0)
XC qc clk d vdd 0 canary
XN qn clk d vdd 0 ffc
.control
tran 20p 8n
meas tran cr trig v(d) val=$h rise=1 targ v(xc.m) val=$h fall=1
meas tran cf trig v(d) val=$h fall=1 targ v(xc.m) val=$h rise=1
meas tran nr trig v(d) val=$h rise=1 targ v(xn.m) val=$h rise=1
meas tran nf trig v(d) val=$h fall=1 targ v(xn.m) val=$h fall=1
meas tran mwhi find v(xc.mw) at=5.4n
.endc
.end
E
