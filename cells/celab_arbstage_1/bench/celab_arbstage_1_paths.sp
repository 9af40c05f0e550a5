* celab_arbstage_1 -- path matching bench (typ corner, extracted with coupling C)
* Two copies of the cell: X0 with C = 0 (straight), X1 with C = VDD (crossed).
* A and B rise together, then fall together, each a 0.3294 ns linear ramp
* (0 to 100 %); each output drives 10 fF.  Measured: A -> XA and
* B -> XB delays (C = 0), B -> XA and A -> XB (C = 1), 50 % to 50 %.
* Run (from a folder holding a copy of the kit's libs.tech/ngspice/.spiceinit,
* with PDK=ihp-sg13g2), after `tclsh bin/celab extract celab_arbstage_1`:
*   ngspice -b <path>/celab_arbstage_1_paths.sp   (the .include is relative to this file)
* X0/X1 ports in the order ext2spice writes them: XA A C XB B VDD VSS.
.lib cornerMOSlv.lib mos_tt
.include ../../../build/ext/celab_arbstage_1/celab_arbstage_1_pex.spice
VDD VDD 0 1.2
VSS VSS 0 0
VA A 0 PWL(0 0 1n 0 1.3294n 1.2 3n 1.2 3.3294n 0)
VB B 0 PWL(0 0 1n 0 1.3294n 1.2 3n 1.2 3.3294n 0)
VC1 C1 0 1.2
X0 XA0 A VSS XB0 B VDD VSS celab_arbstage_1
X1 XA1 A C1 XB1 B VDD VSS celab_arbstage_1
CA0 XA0 0 10f
CB0 XB0 0 10f
CA1 XA1 0 10f
CB1 XB1 0 10f
.control
tran 1p 5n
meas tran a_xa_r trig v(A) val=0.6 rise=1 targ v(XA0) val=0.6 rise=1
meas tran a_xa_f trig v(A) val=0.6 fall=1 targ v(XA0) val=0.6 fall=1
meas tran b_xb_r trig v(B) val=0.6 rise=1 targ v(XB0) val=0.6 rise=1
meas tran b_xb_f trig v(B) val=0.6 fall=1 targ v(XB0) val=0.6 fall=1
meas tran b_xa_r trig v(B) val=0.6 rise=1 targ v(XA1) val=0.6 rise=1
meas tran b_xa_f trig v(B) val=0.6 fall=1 targ v(XA1) val=0.6 fall=1
meas tran a_xb_r trig v(A) val=0.6 rise=1 targ v(XB1) val=0.6 rise=1
meas tran a_xb_f trig v(A) val=0.6 fall=1 targ v(XB1) val=0.6 fall=1
echo "PATHS C=0 A->XA rise $&a_xa_r fall $&a_xa_f | B->XB rise $&b_xb_r fall $&b_xb_f"
echo "PATHS C=1 B->XA rise $&b_xa_r fall $&b_xa_f | A->XB rise $&a_xb_r fall $&a_xb_f"
.endc
.end
