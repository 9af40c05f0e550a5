# celab_alarm_1 -- lab: sticky alarm latch, active-low set and reset.
# Two cross-coupled 2-input NANDs:  Q = !(SET_B & Q_N),  Q_N = !(RESET_B & Q).
# SET_B low sets (Q=1, Q_N=0) and the alarm stays set after SET_B returns
# high, until RESET_B low clears it (Q=0, Q_N=1). Both low: Q = Q_N = 1
# (set wins on Q, Q_N is not the complement); the input released last decides.
# The pair is drawn by ::celab::nandpair::draw (cells/celab_arbiter_1).

namespace eval ::celab::celab_alarm_1 {
    variable sites $::celab::T(latch_sites)  ;# width in sites
    variable pins  {SET_B RESET_B Q Q_N}      ;# signal pins
}
source [file join [file dirname [file dirname [file normalize [info script]]]] celab_arbiter_1 celab_arbiter_1.tcl]

#-----------------------------------------------------------------------
# draw: the alarm latch. Left NAND: input SET_B, output Q; right NAND:
#       input RESET_B, output Q_N.
# result: none (the cell is left open in Magic for celab::util::finish)
#-----------------------------------------------------------------------
proc ::celab::celab_alarm_1::draw {} {
    variable sites
    ::celab::nandpair::draw celab_alarm_1 $sites SET_B RESET_B Q Q_N 0
}
