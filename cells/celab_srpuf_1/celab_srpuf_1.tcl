# celab_srpuf_1 -- lab: power-up / reset-release PUF bit.
# Two cross-coupled 2-input NANDs whose inputs are both RESET_B:
#   Q = !(RESET_B & Q_N),  Q_N = !(RESET_B & Q).
# RESET_B low holds Q = Q_N = 1; when RESET_B rises both NANDs switch on at
# once and the pair falls to Q=1/Q_N=0 or Q=0/Q_N=1 as device mismatch
# decides. The two halves are mirror images of one another (same devices,
# same columns, same gate contacts), so no drawn asymmetry of the devices
# biases the bit. The pair is drawn by ::celab::nandpair::draw (in
# cells/celab_arbiter_1/celab_arbiter_1.tcl); the two input pads are joined
# by a Metal2 strap, symmetric about the cell centre.

namespace eval ::celab::celab_srpuf_1 {
    variable sites $::celab::T(latch_sites)  ;# width in sites
    variable pins  {RESET_B Q Q_N}            ;# signal pins
}
source [file join [file dirname [file dirname [file normalize [info script]]]] celab_arbiter_1 celab_arbiter_1.tcl]

#-----------------------------------------------------------------------
# draw: the PUF bit. Left NAND: output Q; right NAND: output Q_N; both
#       inputs RESET_B (pin on the left pad, Metal2 to the right pad).
# result: none (the cell is left open in Magic for celab::util::finish)
#-----------------------------------------------------------------------
proc ::celab::celab_srpuf_1::draw {} {
    variable sites
    ::celab::nandpair::draw celab_srpuf_1 $sites RESET_B RESET_B Q Q_N 1
}
