* celab_mtrng_1 equaliser sizing bench (schematic level, no layout): A and B start
* 0.4 V apart with CLK high; v(a)-v(b) must shrink while CLK is high (the
* equaliser beats the latch), and the latch must resolve after CLK falls (2 ns).
* Run: cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . ; PDK=ihp-sg13g2 ngspice -b celab_mtrng_1_eq.sp
* (edit mos_tt / VDD for the other corners; writes out.txt)
.lib cornerMOSlv.lib mos_tt
.param wn=0.30 wp=0.42 weq=0.70 wpeq=0.70 ll=0.13
VDD vdd 0 1.2
VCLK clk 0 PWL(0 1.2 2n 1.2 2.05n 0)
XN1 b a 0 0 sg13_lv_nmos w={wn*1e-6} l={ll*1e-6}
XP1 b a vdd vdd sg13_lv_pmos w={wp*1e-6} l={ll*1e-6}
XN2 a b 0 0 sg13_lv_nmos w={wn*1e-6} l={ll*1e-6}
XP2 a b vdd vdd sg13_lv_pmos w={wp*1e-6} l={ll*1e-6}
XNE a clk b 0 sg13_lv_nmos w={weq*1e-6} l=0.13u
XPE a clkb b vdd sg13_lv_pmos w={wpeq*1e-6} l=0.13u
XNC clkb clk 0 0 sg13_lv_nmos w=0.50u l=0.13u
XPC clkb clk vdd vdd sg13_lv_pmos w=0.70u l=0.13u
XNQ q a 0 0 sg13_lv_nmos w=0.30u l=0.13u
XPQ q a vdd vdd sg13_lv_pmos w=0.42u l=0.13u
XND qd b 0 0 sg13_lv_nmos w=0.30u l=0.13u
XPD qd b vdd vdd sg13_lv_pmos w=0.42u l=0.13u
.ic v(a)=0.8 v(b)=0.4
.control
set ngbehavior=hsa
tran 5p 6n uic
print v(a) v(b) v(q) > out.txt




.endc
.end
