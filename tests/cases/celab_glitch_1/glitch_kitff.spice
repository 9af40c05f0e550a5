* tests/cases/glitch_kitff.spice -- negative control of the glitch bench
* (tests/bits.test): the kit reference flop itself in the canary seat, with
* the canary's port names. Needs the kit sg13g2_stdcell.spice (the glitch
* deck includes it). RESET_B tied to the flop's VDD, Q_N unloaded.
.subckt glitch_kitff D CLK Q VDD VSS
Xf Q qn CLK D VDD VDD VSS sg13g2_dfrbp_1
.ends
