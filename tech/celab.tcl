# tech/celab.tcl -- the lab-0 template of celab13 (IHP SG13G2, sg13g2_stdcell rows)
#
# One value per line, in microns unless stated, each with its reason: a kit rule
# name from SG13G2_os_layout_rules.pdf, or the kit cell geometry it matches
# (measured from libs.ref/sg13g2_stdcell/gds and lef, see shared/notes/kit-facts.md).
# Every other file reads these values: Magic draw procs through celab::T(),
# KLayout checks and docs through checks/celab_tech.py (which parses "set ::celab::T(x) v").
# Do not type any of these numbers anywhere else.

namespace eval ::celab { variable T }

#--- process and supply ----------------------------------------------
set ::celab::T(pdk)            ihp-sg13g2      ;# kit directory under $PDK_ROOT
set ::celab::T(vdd)            1.20            ;# V, typical supply (kit typ_1p20V_25C)
set ::celab::T(vdd_slow)       1.08            ;# V, slow corner supply (kit slow_1p08V_125C)
set ::celab::T(vdd_fast)       1.32            ;# V, fast corner supply (kit fast_1p32V_m40C)
set ::celab::T(vdd_typ_hi)     1.50            ;# V, typical corner at the raised supply (kit typ_1p50V_25C, mos_tt 25 C)
set ::celab::T(vdd_slow_hi)    1.35            ;# V, slow corner at the raised supply (kit slow_1p35V_125C, mos_ss 125 C)
set ::celab::T(vdd_fast_hi)    1.65            ;# V, fast corner at the raised supply (kit fast_1p65V_m40C, mos_ff -40 C)
set ::celab::T(nmos)           sg13_lv_nmos    ;# kit low-voltage NMOS model/device name
set ::celab::T(pmos)           sg13_lv_pmos    ;# kit low-voltage PMOS model/device name

#--- row and site ------------------------------------------------------
set ::celab::T(site_w)         0.48            ;# CoreSite width (kit LEF SITE CoreSite)
set ::celab::T(row_h)          3.78            ;# CoreSite height, 9 Metal1 tracks of 0.42
set ::celab::T(grid)           0.005           ;# manufacturing grid (kit tech LEF)

#--- supply rails (Metal1, centred on the cell's bottom/top edge) ------
set ::celab::T(rail_w)         0.44            ;# kit rails VSS y -0.22..0.22, VDD y 3.56..4.00
set ::celab::T(vss_y)          0.00            ;# VSS rail centre
set ::celab::T(vdd_y)          3.78            ;# VDD rail centre = row_h

#--- wells and implants ------------------------------------------------
set ::celab::T(nwell_y1)       1.75            ;# NWell bottom edge, as every kit cell
set ::celab::T(nwell_y2)       4.17            ;# NWell top edge (0.39 past VDD centre: NW.d tie enclosure)
set ::celab::T(nwell_x_ext)    0.24            ;# NWell past the left/right cell edge (kit cells)
set ::celab::T(psd_x_ext)      0.07            ;# pSD past the cell edge, as the kit's strips (pSD.b across abutment)
set ::celab::T(psd_tie_y1)    -0.18            ;# pSD strip over the ptap, bottom
set ::celab::T(psd_tie_y2)     0.18            ;# pSD strip over the ptap, top
set ::celab::T(psd_p_y1)       1.76            ;# pSD over the PMOS area, bottom (kit strip)
set ::celab::T(psd_p_y2)       3.60            ;# pSD over the PMOS area, top (pSD.d to ntap Activ at 3.63)

#--- ties (the kit's cells tie the substrate and NWell under the rails) -
set ::celab::T(ptap_y1)       -0.15            ;# ptap Activ under VSS, bottom
set ::celab::T(ptap_y2)        0.15            ;# ptap Activ under VSS, top
set ::celab::T(ntap_y1)        3.63            ;# ntap Activ under VDD, bottom
set ::celab::T(ntap_y2)        3.93            ;# ntap Activ under VDD, top
set ::celab::T(tie_cont_x0)    0.16            ;# first tie contact left edge (kit: 0.16 + 0.48k)
set ::celab::T(tie_cont_pitch) 0.48            ;# tie contact pitch = site width

#--- devices -----------------------------------------------------------
set ::celab::T(gate_l)         0.13            ;# minimum LV gate length (Gat.a)
set ::celab::T(nmos_w)         0.74            ;# NMOS width of a x1 kit cell (inv_1 MN0)
set ::celab::T(pmos_w)         1.12            ;# PMOS width of a x1 kit cell (inv_1 MP0)
set ::celab::T(ndiff_y1)       0.59            ;# NMOS Activ bottom (kit inv_1/nand2_1)
set ::celab::T(pdiff_y2)       3.18            ;# PMOS Activ top (kit inv_1/nand2_1)
set ::celab::T(poly_endcap)    0.18            ;# GatPoly past Activ (Gat.c min 0.18)
set ::celab::T(activ_x_margin) 0.12            ;# Activ to cell edge (kit decap_4; half of Act.b 0.21 plus grid)
set ::celab::T(activ_space)    0.21            ;# Activ to Activ (Act.b)
set ::celab::T(poly_space)     0.18            ;# GatPoly to GatPoly (Gat.b)
set ::celab::T(poly_activ_sp)  0.07            ;# GatPoly (field) to Activ (Gat.d)

#--- contacts ----------------------------------------------------------
set ::celab::T(cont)           0.16            ;# Cont square size (Cnt.a)
set ::celab::T(cont_space)     0.18            ;# Cont to Cont (Cnt.b)
set ::celab::T(cont_activ_enc) 0.07            ;# Activ enclosure of Cont (Cnt.c)
set ::celab::T(cont_poly_enc)  0.07            ;# GatPoly enclosure of Cont (Cnt.d)
set ::celab::T(cont_gate_sp)   0.11            ;# Cont on Activ to gate (Cnt.f)
set ::celab::T(pc_pad)         0.30            ;# poly contact pad = cont + 2 * cont_poly_enc

#--- Metal1 and Metal2 -------------------------------------------------
set ::celab::T(m1_w)           0.16            ;# Metal1 minimum width (M1.a)
set ::celab::T(m1_wire)        0.26            ;# Metal1 signal wire width drawn (kit cells use 0.26)
set ::celab::T(m1_space)       0.18            ;# Metal1 spacing (M1.b)
set ::celab::T(m1_end_enc)     0.05            ;# Metal1 end-of-line enclosure of Cont (M1.c1)
set ::celab::T(m1_area)        0.09            ;# Metal1 minimum area um2 (M1.d)
set ::celab::T(m1_pitch)       0.42            ;# Metal1 routing pitch (kit tech LEF)
set ::celab::T(m1_space_run)   0.22            ;# Metal1 spacing beside a line wider than 0.15 um over a parallel run of more than 1.0 um (M1.e; a track along a rail)
set ::celab::T(m2_w)           0.20            ;# Metal2 minimum width (M2.a)
set ::celab::T(m2_space)       0.21            ;# Metal2 spacing (M2.b)
set ::celab::T(m2_pitch)       0.48            ;# Metal2 routing pitch (kit tech LEF)
set ::celab::T(via1)           0.19            ;# Via1 size (V1.a)
set ::celab::T(via1_m1_enc)    0.05            ;# Metal1 enclosure of Via1 on two sides (V1.c1)

#--- pins and boundary -------------------------------------------------
set ::celab::T(pin_y1)         1.47            ;# input pin pads sit in the band between the devices
set ::celab::T(pin_y2)         1.90            ;# (kit inv_1/nand2_1 input pins y 1.47..1.90)
set ::celab::T(boundary_layer) 189             ;# prBoundary
set ::celab::T(boundary_dtype) 4               ;# .boundary purpose (kit cells; not 189/0)
set ::celab::T(pin_dtype)      2               ;# Metal1 pin purpose 8/2
set ::celab::T(label_dtype)    25              ;# Metal1 text purpose 8/25

#--- GDS layer numbers (kit layer map) ----------------------------------
set ::celab::T(L_activ)        1               ;# Activ
set ::celab::T(L_gatpoly)      5               ;# GatPoly
set ::celab::T(L_cont)         6               ;# Cont
set ::celab::T(L_metal1)       8               ;# Metal1
set ::celab::T(L_psd)          14              ;# pSD
set ::celab::T(L_nwell)        31              ;# NWell

#--- band between the NMOS and PMOS rows ---------------------------------
set ::celab::T(cont_poly_act)  0.14            ;# Cont on GatPoly to Activ (Cnt.e)
set ::celab::T(decap_sites)    3               ;# celab_decap_1 width in sites (gate length follows from it)
#--- simulation corners and benches (tcl/celab/sim.tcl) ------------------
set ::celab::T(temp)           25              ;# C, typical corner temperature (kit typ_1p20V_25C)
set ::celab::T(temp_slow)      125             ;# C, slow corner temperature (kit slow_1p08V_125C)
set ::celab::T(mos_typ)        mos_tt          ;# cornerMOSlv.lib section for the typical corner
set ::celab::T(mos_slow)       mos_ss          ;# cornerMOSlv.lib section for the slow corner
set ::celab::T(sim_step)       3.0             ;# ns, one step of the functional bench (settles at mos_ss 1.08 V with sim_load)
set ::celab::T(sim_resolve_na) 300             ;# nA into the first output of a bench with "resolved" steps, the mismatch that decides a race: 100 nA left srpuf_1 and arbiter_1 metastable at mos_ss after sim_step, 300 nA resolves both (measured); it moves a driven output by a few mV
set ::celab::T(sim_slew)       0.10            ;# ns, 0-100% input ramp of the functional bench
set ::celab::T(sim_load)       0.0648          ;# pF, load on every output in the functional bench (kit Liberty index 3)
set ::celab::T(sim_margin)     0.30            ;# fraction of VDD past VDD/2: a 1 is > 0.8 VDD, a 0 is < 0.2 VDD, else fail
set ::celab::T(meas_slew)      0.3294          ;# ns, 20-80% input slew of the delay bench (kit Liberty index 3)
set ::celab::T(meas_load)      0.0648          ;# pF, output load of the delay bench (kit Liberty index 3)
set ::celab::T(meas_slew_lo)   0.20            ;# kit Liberty slew_lower_threshold_pct (20%)
set ::celab::T(meas_slew_hi)   0.80            ;# kit Liberty slew_upper_threshold_pct (80%)
set ::celab::T(meas_step)      4.0             ;# ns, one step of the delay/leakage bench
set ::celab::T(ring_stages)    11              ;# odd number of NAND stages in the ring-oscillator bench
set ::celab::T(ring_time)      20.0            ;# ns, enabled time of the ring bench (frequency from the last half)
set ::celab::T(rostage1_sites) 4               ;# celab_rostage_1 width in sites (kit sg13g2_nand2_1 is 4)
set ::celab::T(rostage1_ndiff_y1) 0.57          ;# NMOS Activ bottom of the gencell NAND2 answer (tests/cases/forms): the gencell's middle (n1) contact Metal1 ends 0.07 below the Activ top, and the Y jog above it needs M1.b 0.18 + 0.16 + M1.b 0.18 below the A pad (Cnt.e 0.14 under the PMOS): 0.02 lower than T(ndiff_y1)
set ::celab::T(rostage2_sites) 6               ;# celab_rostage_2 width in sites (kit sg13g2_nand2_2 is 6)
set ::celab::T(rostage2_fingers) 2             ;# gate fingers per input in celab_rostage_2 (double drive)
#--- stateful labs: cross-coupled NAND pair (celab_arbiter_1, celab_srpuf_1, celab_alarm_1) ---
set ::celab::T(latch_sites)    6               ;# width of the NAND pair in sites: 2.34 um of Activ (kit generator nf=4, 0.51 um column pitch) and the band wiring from Cnt/Gat/M1 rules fit 6 (kit: two nand2_1 = 8)
set ::celab::T(via1_border)    0.005           ;# Magic via1 paint past the 0.19 cut (cifout squares-grid border 5 nm = Mn.c)
set ::celab::T(via1_m2_enc)    0.005           ;# Metal2 enclosure of Via1 (Mn.c)
set ::celab::T(via1_m2_end)    0.05            ;# Metal2 endcap enclosure of Via1 (Mn.c1)
set ::celab::T(tap_sites)      2               ;# celab_tap_1 width: a 1-site tie strip pSD is 0.62x0.36 = 0.22 um2 < pSD.k 0.25 (kit fill_1 fails pSD.k alone the same way); 2 sites = 0.40 um2
set ::celab::T(via1_m1_side)   0.01            ;# Metal1 side enclosure of Via1 (V1.c); endcaps use via1_m1_enc (V1.c1)
#--- Liberty characterisation (tcl/celab/char.tcl) ---------------------------
set ::celab::T(temp_fast)      -40             ;# C, fast corner temperature (kit fast_1p32V_m40C)
set ::celab::T(mos_fast)       mos_ff          ;# cornerMOSlv.lib section for the fast corner
set ::celab::T(char_jobs)      4               ;# ngspice processes run at once by bin/celab lib (4 cores)
set ::celab::T(char_settle)    8.0             ;# ns after an input ramp for the output to settle (slow corner, 0.3 pF x2 load)
set ::celab::T(char_resim_tol) 0.10            ;# relative error allowed between a fresh run and the table's bilinear value
#--- celab_mtrng_1 / celab_glitch_1 ---------------------------------------
set ::celab::T(nw_nact_sp)     0.31            ;# NWell space to N+Activ (NW.d): caps NMOS Activ top at nwell_y1 - 0.31
set ::celab::T(cont_gate_wide) 0.29            ;# Cont to gate beside a band-crossing Metal1 strap: 0.065 + 0.29 - 0.025 - 0.145 = 0.185 >= M1.b to a centred 0.29 pad
set ::celab::T(strap_w)        0.21            ;# output strap Metal1 width: Via1 0.19 + 2 x V1.c 0.01
set ::celab::T(pad_m1_w)       0.29            ;# gate pad Metal1 width: Via1 0.19 + 2 x V1.c1 0.05
set ::celab::T(pad_m1_h)       0.32            ;# gate pad Metal1 height: 0.29 x 0.32 = 0.093 um2 >= M1.d 0.09
set ::celab::T(mtrng_sites)    12              ;# celab_mtrng_1 width: 5.25 um of Activ from Cnt/Gat/Act rules + wide straps (fits 12 sites)
set ::celab::T(mtrng_latch_wn) 0.30            ;# latch/load NMOS W: Cnt.a + 2 Cnt.c; weak so the equaliser wins (ngspice: diff decays at tt/ss/sf/fs/ff)
set ::celab::T(mtrng_latch_wp) 0.42            ;# latch/load PMOS W: puts the latch trip point near VDD/2 (0.60 V tt)
set ::celab::T(mtrng_clk_wn)   0.50            ;# CLK inverter NMOS W (drives the equaliser PMOS gate)
set ::celab::T(mtrng_clk_wp)   0.70            ;# CLK inverter PMOS W
set ::celab::T(damage_gap_cut) 0.04            ;# um, the spacing damage (tests/damage.test) leaves a Metal1 gap of m1_space - this (0.14 < M1.b 0.18)
set ::celab::T(mtrng_tg_w)     0.70            ;# equaliser W 0.70: with one shared middle track the band between its poly end caps (1.605..2.175) has room
set ::celab::T(mtrng_trk_mid)  1.89            ;# middle of the band between the equaliser end caps: A (Metal2) and B (Metal1) cross here, equally far from CLK and CLK_N poly
set ::celab::T(mtrng_trk_side) 1.44            ;# side track (Metal2) for A -> Q buffer and B -> dummy, 0.45 below the middle track (M2 pitch 0.41); also the N-side via of A's strap
set ::celab::T(decap_f)        1e6             ;# Hz, small-signal frequency of the decap bench (C = |Im I| / 2 pi f; far below the gate RC corner)
set ::celab::T(decap_min_ratio) 0.9            ;# decap bench bound: C per site >= this x the kit decap's C per site (sg13g2_decap_4, or _8 for celab_decap_8; same bench)
set ::celab::T(decap_max_leak_ratio) 1.25       ;# decap bench bound: leakage per site <= this x the kit decap's leakage per site (sg13g2_decap_4, or _8)
set ::celab::T(tap_leak_tol)   0.01            ;# tap bench: |row current - celab_decap_1 current| <= this x decap current (taps add no modelled path)
set ::celab::T(damage_step)    0.10            ;# um, size of the scripted template damages (tests/lab0.test: rail 0.1 narrower, NWell edge moved)
set ::celab::T(char_tstep)     1.0             ;# ns, maximum step (and .tran step) of a delay deck: bounds the step only in the settle time between edges, where nothing is measured; across an edge the truncation-error control (char_reltol, char_trtol) sets it. Measured on 8 decks at slow and fast (shield_1, rostage_1, alarm_1 SET_B->Q_N, arbstage_1 C->XA) against a run at reltol 1e-4, trtol 0.25, 0.05 ns: 1.0 ns gives the same worst errors as 0.5 ns (delay 0.37 %, transition 1.08 %) at 0.68x the CPU of 0.2 ns with reltol 1e-4
set ::celab::T(char_reltol)    3e-4            ;# ngspice reltol of the delay decks: the default 1e-3 read light-load transitions up to 5x and delays -48 % off a fine run (0.2 ns steps); 1e-3 with trtol 1 is still 2.1 to 3.0 % off on transition and 4.7 % on delay (rostage_1 A->Y at fast_1p65V, [6][0]), 3e-4 is within 1.1 % / 0.4 % (2 ps abs) at 0.68x the CPU of 1e-4 (same 8 decks)
set ::celab::T(char_trtol)     1               ;# ngspice trtol of the delay decks (default 7): the truncation error allowed per step, so the step follows the output edge being measured; trtol 2 gave 2.02 % on a transition (shield_1 A->Y, slow), over the 2 % bound
set ::celab::T(char_chgtol)    1e-16           ;# C, ngspice chgtol of the delay decks (default 1e-14): the extracted nodes hold 0.1 to 1 fF (1e-16..1e-15 C at 1.2 V), below the default, which left the truncation control blind to them (celab_shield_1 A->Y at 2.5 ns slew, 1 fF: transition 7 % off the fine run; with 1e-16: 0.4 %, 1.5x the CPU)
set ::celab::T(char_fine_div)  4               ;# fine run (convergence test, off-grid re-simulation): maximum step divided by this (the issue's definition: 4x finer maximum step, reltol char_fine_reltol); measured within 0.24 % delay / 0.45 % transition of a run at trtol 0.25 and 0.05 ns (the same 8 decks), so it is a fair reference
set ::celab::T(char_fine_reltol) 1e-4          ;# ngspice reltol of the fine run
set ::celab::T(char_cons_tstep) 0.2            ;# ns, .tran step of the setup/hold decks (cons_deck): the value before issue 12, its bisection reads a level, not an edge time
set ::celab::T(char_leak_tstep) 0.2            ;# ns, .tran step of the stateful leakage decks (seq_leak_deck): the value before issue 12
set ::celab::T(char_imb_na)    1000            ;# nA, the defined imbalance of the metastable CLK->Q decks of celab_mtrng_1 (imb_src): the bench mismatch T(sim_resolve_na) 300 nA does not outweigh the extracted latch's own offset (fast_1p32V_m40C: 6 of 49 points resolved against -300 nA, 0 against -600 nA), and at 600 nA the resolution time was still 11.5 % (down) / 9.5 % (up) off the fine run at slow CLK slews; at 1000 nA 3.8 % / 2.8 %, within 2 ps
set ::celab::T(char_conv_delay) 0.01           ;# convergence test: table delay within this fraction of the fine run
set ::celab::T(char_conv_tran) 0.02            ;# convergence test: table transition within this fraction of the fine run ...
set ::celab::T(char_conv_abs)  0.002           ;# ns, ... or within this (2 ps), whichever is larger (also for delay)
set ::celab::T(bits_hold)      1.0             ;# ns, bits bench (tcl/celab/bits.tcl): inputs held at 0 before the release edge (outputs settle high)
set ::celab::T(bits_settle)    5.0             ;# ns, bits bench: time after the release edge to read the bit (NAND pair with sim_load settles in < 1 ns at mos_ss 1.08 V)
set ::celab::T(bits_tstep)     0.005           ;# ns, bits bench .tran step (metastable start: the step must resolve ps-scale divergence)
set ::celab::T(bits_ioff)      {-2000 -1000 -500 -200 -100 0 100 200 500 1000 2000} ;# nA, mtrng bench: offset current into latch node A (imbalance sweep)
set ::celab::T(bits_balance)   200             ;# nA, mtrng bench: |offset| range (symmetric around 0) over which the fraction of 1s is counted
#--- celab_glitch_1: canary capture flop, ratioed NMOS-pass master write ---
set ::celab::T(glitch_sites)   15              ;# celab_glitch_1 width: 14 generator devices; NMOS row 0.42 nf 4, 0.42, 0.74 nf 2, 0.30 L 1.0, Act.b apart, the keeper 0.03 um right (the output PMOS above it clears the master inverter gate, Gat.d): Activ 0.12 to 6.93 um + 0.12 margin = 7.05 um (measured; 14 sites are 6.72; kit sg13g2_dfrbp_1 is 29)
set ::celab::T(glitch_wn)      0.42            ;# NMOS W of the clock inverter, master pass device, clocked keeper stack and slave pass (kit dfrbp_1 internal NMOS)
set ::celab::T(glitch_wk)      0.30            ;# keeper / master-inverter PMOS W and slave keeper W: Cnt.a 0.16 + 2 x Cnt.c 0.07 (smallest contacted Activ)
set ::celab::T(glitch_keep_l)  1.00            ;# slave keeper gate length: at 0.50 the keeper held S at 0.56 V against the master inverter through the pass gate (tt op point), Q fell 1.3 ns after CLK and a 1 ns CLK pulse wrote nothing; 1.0 gives CLK->Q fall 0.48 ns tt, 0.68 ns ss (schematic)
set ::celab::T(glitch_wp)      0.64            ;# master inverter PMOS W of celab_glitch_1: with 0.30 the slave keeper held S against it through the pass gate (extracted sim failed at tt and ss)
#--- glitch bench, fair leads (tcl/celab/bits.tcl glitch) ---
set ::celab::T(glitch_setup_factor) 1.5     ;# glitch bench: each path's D leads the capturing CLK edge by this x its OWN no-dip setup time at that corner (same relative margin for canary and reference)
set ::celab::T(glitch_tck)     5.0             ;# ns, glitch bench: capturing CLK edge (CLK 1 -> 1 ns, 0 -> 2 ns captures D = 0 first; leads up to glitch_lead_max fit after 2.2 ns)
set ::celab::T(glitch_lead_max) 2.5            ;# ns, glitch bench: upper bound of the setup-time bisection (must capture; checked)
set ::celab::T(glitch_lead_min) 0.0            ;# ns, glitch bench: lower bound of the setup-time bisection (must mis-capture; checked)
set ::celab::T(glitch_dmax)    0.70            ;# V, glitch bench: deepest dip of the grid (mos_ss 1.08 V -> 0.38 V)
set ::celab::T(glitch_dstep)   0.02            ;# V, glitch bench: depth step of the dip grid (glitch_dmax / 0.02 = 35 depths per width, 108 runs per corner in one ngspice process; both corners side by side 135 s on a loaded machine)
set ::celab::T(glitch_tails)   {0.2 0.5 1.0}   ;# ns, dip widths of the grid: the dip continues this long after CLK 50 % (short, middle, long)
set ::celab::T(glitch_tstep)   0.02            ;# ns, glitch grid .tran step (also the max step; 1/5 of the 0.10 ns input ramp): both corners' grids gave the same bit at all 216 points as with 0.01 ns, in about half the CPU time
set ::celab::T(L_via1)         19              ;# Via1 (kit layer map 19/0; checks/lef_check.py)
set ::celab::T(L_metal2)       10              ;# Metal2 (kit layer map 10/0; checks/lef_check.py)
set ::celab::T(glitch_bisect)  9               ;# setup-time bisection steps: 2.5 ns / 2^9 = 5 ps, fewer ngspice runs (each ~1 s idle, ~15 s on a loaded machine)
#--- stateful-cell characterisation (tcl/celab/charseq.tcl) ---
set ::celab::T(char_pushout)   0.10            ;# setup/hold criterion: a capture passes when Q has crossed 50 % by (1 + this) x the clock->Q delay of an early data edge (the usual 10 % delay push-out)
set ::celab::T(char_cons_lo)   -3.0            ;# ns, lower end of the setup/hold bisection (data edge 3 ns on the wrong side of CLK: must mis-capture; checked; canary hold with a 2.5 ns falling D at typ is -1.5)
set ::celab::T(char_cons_hi)   4.0             ;# ns, upper end of the setup/hold bisection (must capture; checked; canary setup with a 2.5 ns falling D at typ is 1.5)
set ::celab::T(char_cons_bisect) 10            ;# setup/hold bisection steps: 7 ns / 2^10 = 6.8 ps
set ::celab::T(char_cons_settle) 3.0           ;# ns, setup/hold bench: time after the last edge before the final Q check (canary clock->Q at mos_ss 1.08 V with load index 3 is at most 1.21 ns, at a 2.5 ns clock slew)
set ::celab::T(meas_delay_th)  0.50            ;# kit Liberty input/output_threshold_pct (50 %); celab_mtrng_1 resolves from mid-rail: its transition is measured from halfway between this and the far slew threshold
set ::celab::T(char_t0)        0.5             ;# ns, quiet time at the start of a setup/hold deck before its first edge (the DC point holds; as t1 of the delay decks)
#--- batched kit DRC (checks/batchdrc.py) -----------------------------------
set ::celab::T(batch_gap)      100.0           ;# um between two cells in one batched DRC layout: > Padb.b 70 (SBumpPad space), the largest distance any rule of the kit's DRC docs measures between shapes (LU.a/LU.b tie reach is 20)
set ::celab::T(drc_batch_min)  12              ;# jobs at least in one batched run: a run costs ~20 s CPU fixed and ~2 s a cell (measured), so a split pays only past ~10 cells a run
#--- kit-copy check (checks/kitcopy.py) -----------------------------------
set ::celab::T(kitcopy_frac)   0.05            ;# XOR area / larger area, per layer (Activ, GatPoly, Metal1), at or below which on all three a layout is a copy of a kit cell (measured, tests/xor.test: every reference has a layer at 0.167 or more; a kit cell with a box, a 5 nm move or a via added at most 0.012)
#--- i11a: gencell references (celab_rostage_1/2, celab_shield_1, celab_arbstage_1) ---
set ::celab::T(cont_2cut_h)    0.50            ;# um, contact span of a gencell drawn with diffcov < 100 (diffcov = this / (w - 2 cont_activ_enc)): two cuts (2 Cnt.a 0.16 + Cnt.b 0.18), centred on the Activ; on a x1 PMOS its Metal1 then starts at y 2.37 (0.24 above the full span) and leaves a Via1-tall pin pad below it in the band
set ::celab::T(ncont_short_h)  0.16            ;# um, NMOS contact span of a gencell stack whose middle node is strapped past its other columns (diffcov = this / (nmos_w - 2 cont_activ_enc)): one cut (Cnt.a), centred, so straps pass one Metal1 space above and below it
set ::celab::T(rostage2_ndiff_y1) 0.49         ;# NMOS Activ bottom of celab_rostage_2: the n1 strap under the centred one-cut contacts needs VSS rail + M1.b 0.18 + M1.a 0.16 + M1.b 0.18 below the cut (0.44..0.60 under 0.78); gate-to-ptap 0.34 >= 0.33 (Magic drc(full))
#--- issue 11: NAND pair from the kit's device generators (celab_arbiter_1, celab_srpuf_1, celab_alarm_1) ---
set ::celab::T(pair_ndiffcov)  0               ;# % NMOS diffusion contact coverage of the gencell pair: 0 gives the generator's minimum, one 0.16 cut centred on the Activ (y 0.88..1.04), so the output link passes above the contacted stack node n1 (Metal1 from 1.22)
set ::celab::T(pair_ptrim)     0.02            ;# um the PMOS contacts of the gencell pair stop short of the full-coverage span at each end (diffcov from it): the cross track one M1.b above the low gate contact (Cnt.e from the NMOS) ends 1.97, PMOS Metal1 must start 2.15
set ::celab::T(pin_via_w)      0.21            ;# Metal1 width that a Via1 with its side enclosure fits: Via1 0.19 + 2 x V1.c 0.01 (output straps that carry a pin)
#--- issue 11: celab_mtrng_1 from the kit's device generators, Metal1 only ---
set ::celab::T(mtrng_clk_y1)   0.22            ;# bottom GatPoly runner (CLK: CLK inverter gate -> equaliser NMOS gate) under the NMOS row: Gat.d 0.07 above the ptap Activ (0.15); T(gate_l) high
set ::celab::T(mtrng_ckn_y2)   3.56            ;# top GatPoly runner (CLK_N -> equaliser PMOS gate) over the PMOS row: Gat.d 0.07 below the ntap Activ (3.63); T(gate_l) high
set ::celab::T(mtrng_tg_polycov) 99            ;# % poly contact coverage given to the equaliser NMOS generator cell: no gate contact is drawn (topc 0 botc 0), it only changes the cell's name hash, which with the default 100 equals the latch NMOS's (w 0.30 nf 2; Magic's magic::get_gencell_hash keeps 30 bits of the parameter values) so one cell replaced the other
set ::celab::T(psd_gate_sp)    0.30            ;# pSD space to an NFET gate (pSD.j) and pSD enclosure of a PFET gate (pSD.i): bounds the equaliser devices of celab_mtrng_1 by the tie and PMOS pSD strips
#--- issue 13: decaps in the kit's sizes, drives, antenna diode (i13c) ------
set ::celab::T(decap4_sites)   4               ;# celab_decap_4 width in sites (kit sg13g2_decap_4 is 4; gate length follows from it as in celab_decap_1)
set ::celab::T(decap8_sites)   7               ;# celab_decap_8 width in sites (kit sg13g2_decap_8 is 7)
set ::celab::T(decap4_wn)      0.42            ;# celab_decap_4 NMOS W, the kit decap's: the NMOS leaks about 5x the PMOS per um2 of gate (bench sweep at L 1.0: NMOS W +0.32 um added 143 pA, PMOS W +0.32 um 26 pA); W 0.74 gave leakage per site 1.46 x kit decap_4, over T(decap_max_leak_ratio); 0.42 gives C per site 1.14 x, leakage 1.03 x
set ::celab::T(decap4_wp)      1.12            ;# celab_decap_4 PMOS W: the widest the PMOS row holds (T(pmos_w), NWell enclosure below it); the cheap capacitance in leakage
set ::celab::T(decap8_wn)      0.42            ;# celab_decap_8 NMOS W (as decap4_wn; bench sweep at 7 sites: 0.50 gave leakage per site 1.32 x kit decap_8, 0.42 gives C 1.36 x, leakage 1.20 x)
set ::celab::T(decap8_wp)      1.12            ;# celab_decap_8 PMOS W (as decap4_wp)
set ::celab::T(rostage4_sites) 10              ;# celab_rostage_4 width: 8 gate fingers in one row of contact columns, 2e + 9 Cnt + 16 Cnt.f + 8 L = 4.38 um of Activ + 2 x 0.21 (the kit has no nand2_4; its nand2_2 is 6 sites for 4 fingers)
set ::celab::T(rostage4_fingers) 4             ;# gate fingers per input in celab_rostage_4 (x4 drive)
set ::celab::T(rostage4_ncov)  40              ;# NMOS generator diffcov (%): the contact columns cover 40% of the Activ height (one cut), centred, so that an n1 strap runs above the VSS cuts and another below the Y cuts (M1.b 0.18 to each)
set ::celab::T(rostage4_pcov)  55              ;# PMOS generator diffcov (%): 55% keeps two cuts a column (0.54 um of contact) and leaves the Y strap under the VDD cuts and 0.23 um of pin band above the n1 strap
set ::celab::T(shield2_sites)  11              ;# celab_shield_2 width: NAND2 (2 fingers) and OAI21 x2 (6 fingers) in two Activs, 1.32 + Act.b 0.21 + 3.36 = 4.89 um + margins (the kit has no xnor2_2; xnor2_1 is 8 sites)
set ::celab::T(shield2_nmos_w) 0.72            ;# celab_shield_2 NMOS finger W (the kit nand2_2's): with T(shield2_ndiff_y1) the NMOS top stays NW.d 0.31 below the NWell (1.43 <= 1.44)
set ::celab::T(shield2_ndiff_y1) 0.71          ;# celab_shield_2 NMOS Activ bottom: the A GatPoly bar runs below the NMOS (ptap + Gat.d 0.07 = 0.22, bar Gat.a 0.13, Gat.b 0.18 to the other gates' end caps, end cap 0.18)
set ::celab::T(shield2_pmos_w) 1.00            ;# celab_shield_2 PMOS finger W: the B GatPoly bar runs above the PMOS (ntap - Gat.d = 3.56, bar 0.13, Gat.b 0.18, end cap 0.18 puts the PMOS top at 3.06); NW enclosure keeps the bottom at 2.06
set ::celab::T(shield2_pdiff_y2) 3.06          ;# celab_shield_2 PMOS Activ top (see shield2_pmos_w)
set ::celab::T(shield2_ncov)   30              ;# celab_shield_2 OAI NMOS generator diffcov (%): one cut a column, centred, so that the N3 straps pass above and below
set ::celab::T(shield2_pcov)   21              ;# celab_shield_2 OAI PMOS generator diffcov (%): one cut a column, centred, so that the Y strap passes below the VDD cuts and the pins keep 0.26 um of band
set ::celab::T(shield1_nmos_w) 0.73            ;# celab_shield_1 NMOS W, Metal1 only: the A GatPoly runner under the NMOS (ptap 0.15 + Gat.d 0.07, Gat.a 0.13, Gat.b 0.18 to the other gates' end caps, Gat.c 0.18) puts the NMOS bottom at 0.71 and NW.d (0.31 below the NWell at 1.75) its top at 1.44: 0.74 does not fit
set ::celab::T(shield1_ndiff_y1) 0.71          ;# celab_shield_1 NMOS Activ bottom (see shield1_nmos_w)
set ::celab::T(shield1_pmos_w) 1.01            ;# celab_shield_1 PMOS W of the OAI's N1 gate (MP2): the B GatPoly runner over it (ntap - Gat.d = 3.56, Gat.a 0.13, Gat.b 0.18 to its end cap, Gat.c 0.18) caps its top at 3.07; NW enclosure keeps its bottom at 2.06. The other PMOS keep T(pmos_w): the runner starts at the NAND's B gate and ends on the OAI's
set ::celab::T(shield1_ncov)   30              ;# celab_shield_1 OAI NMOS generator diffcov (%): one cut a column, centred, so that the N3 strap passes over the VSS cut
set ::celab::T(shield1_pcov)   21              ;# celab_shield_1 OAI N1-gate PMOS generator diffcov (%): one cut a column, centred, so that the Y jog passes under the cuts and the B pin keeps the band under it (the B-A pair's coverage follows from it: its contacts reach down as far, so that the shared Y column's two contacts merge)
set ::celab::T(antenna_sites)  4               ;# celab_antenna_1 width: the kit's dantenna generator draws its own substrate ring (Act.b 0.21 + Cnt 0.16 + 2 Cnt.c 0.07 = 0.51 um a side) around the N+ diode; 4 sites leave 1.92 - 2 x 0.12 - 2 x 0.51 = 0.66 um of diode width (3 sites 0.18, below the generator's 0.45 minimum); kit sg13g2_antennanp is 3
set ::celab::T(nw_ptap_sp)     0.24            ;# NWell space to a substrate tie in P+Activ (NW.f): a bound on the top of the dantenna's substrate ring
set ::celab::T(psd_space)      0.31            ;# pSD space (pSD.b): the dantenna ring's pSD below the template's PMOS pSD strip (T(psd_p_y1)); the tighter bound on the ring top
set ::celab::T(dantenna_psd_enc) 0.03          ;# pSD of the dantenna generator's ring past its Activ (measured on build/gds/celab_antenna_1.gds: Activ top 1.51, pSD top 1.54)
set ::celab::T(antenna_edge)   0.185           ;# dantenna ring Activ to the cell edge: its pSD (0.03 past) half of pSD.b 0.31 from the edge, so two such cells side by side keep pSD.b (0.12 gave pSD.b in the abutment array)
set ::celab::T(L_recog)        99              ;# Recog (kit layer map 99): with T(recog_diode_dtype) the diode recognition layer the kit's LVS reads (recog_diode = 99/31, drawn by the dantenna generator)
set ::celab::T(recog_diode_dtype) 31           ;# Recog.diode purpose (kit layer map 99/31; checks/antenna_diff.py)
set ::celab::T(antenna_fwd_v)  0.6             ;# V below VSS on A in the antenna bench: the diode's forward (discharge) direction
set ::celab::T(antenna_min_fwd_ratio) 0.9      ;# antenna bench bound: forward current >= this x the kit antennanp's N diode current scaled by diode area (layout over kit CDL); fails on a missing, reversed or smaller diode
set ::celab::T(alarm2_sites)   11              ;# celab_alarm_2 width: two NAND2 x2 (4 fingers each) as two generator devices one Act.b apart, 2 x 2.34 + 0.21 = 4.89 um of Activ + margins; the gap between them holds the two feedback-gate contacts side by side
set ::celab::T(alarm2_ndiff_y1) 0.48           ;# celab_alarm_2 NMOS Activ bottom, lower than the template's (0.59): the band holds two GatPoly-contact rows (Cnt.e 0.14 from both Activs) and a strap; pSD.j keeps the NMOS gates 0.30 from the tie pSD (0.18), so 0.48 (0.44 gave pSD.j)
set ::celab::T(alarm2_pmos_w)  1.00            ;# celab_alarm_2 PMOS finger W: the feedback GatPoly bars run above the PMOS (as T(shield2_pmos_w))
set ::celab::T(alarm2_pdiff_y2) 3.06           ;# celab_alarm_2 PMOS Activ top (as T(shield2_pdiff_y2))
set ::celab::T(alarm2_ncov)    27              ;# celab_alarm_2 NMOS generator diffcov (%): one cut a column (0.16 um of 0.60)
set ::celab::T(alarm2_pcov)    20              ;# celab_alarm_2 PMOS generator diffcov (%): one cut a column, the generator's minimum
#--- celab_alarm_hv_1: the 3.3 V thick-oxide row template (issue 13 item 4) ---
# Cells named in hv_cells are drawn, checked and simulated on this template:
# celab::util::begin/finish, checks/template_check.py, checks/abut.py, the grader
# and the benches read T(hv_<name>) where the 1.2 V template reads T(<name>).
# Rules from SG13G2_os_layout_rules.pdf (Rev 0.4) sections 5.1, 5.7, 5.8, 5.10.
set ::celab::T(hv_cells)       {celab_alarm_hv_1} ;# cells on the 3.3 V template (they abut only each other)
set ::celab::T(hv_vdd)         3.30            ;# V, typical HV supply (sg13_hv devices are 3.3 V devices; kit IO typ 3.3 V)
set ::celab::T(hv_vdd_slow)    3.00            ;# V, slow corner HV supply (3.3 V - 10 %, as 1.08 V is 1.2 V - 10 %)
set ::celab::T(hv_nmos)        sg13_hv_nmos    ;# kit thick-oxide NMOS model/device name (ThickGateOx)
set ::celab::T(hv_pmos)        sg13_hv_pmos    ;# kit thick-oxide PMOS model/device name (ThickGateOx)
set ::celab::T(hv_mos_typ)     mos_tt          ;# cornerMOShv.lib section for the typical corner
set ::celab::T(hv_mos_slow)    mos_ss          ;# cornerMOShv.lib section for the slow corner
set ::celab::T(hv_site_w)      0.48            ;# HV site width: the Metal2 routing pitch (a site edge is on a vertical track, as CoreSite); no HV rule sets a finer or coarser horizontal pitch: Act.b and Gat.b1 at the cell edge are met by hv_activ_x_margin
set ::celab::T(hv_row_h)       4.62            ;# HV row height: NMOS Activ bottom 0.58 + W 0.74 + NW.d1 0.62 + NW.c1 0.62 + PMOS W 1.48 + pSD.i1 0.40 + pSD.d1 0.03 + half the 0.30 ntap = 4.62 = 11 Metal1 tracks of 0.42
set ::celab::T(hv_vdd_y)       4.62            ;# HV VDD rail centre = hv_row_h
set ::celab::T(hv_gate_l)      0.45            ;# HV gate length: Gat.a3 3.3 V NFET 0.45 (>= Gat.a4 3.3 V PFET 0.40): one length lets each gate run straight from NMOS to PMOS
set ::celab::T(hv_nmos_w)      0.74            ;# HV NMOS width (as the 1.2 V x1 NMOS, inv_1 MN0)
set ::celab::T(hv_pmos_w)      1.48            ;# HV PMOS width: 2 x the NMOS (thick-oxide PMOS is weaker) and fills the 11th Metal1 track
set ::celab::T(hv_ndiff_y1)    0.58            ;# HV NMOS Activ bottom: ptap pSD strip top 0.18 + pSD.j1 0.40 (pSD space to NFET gate inside ThickGateOx)
set ::celab::T(hv_nwell_y1)    1.94            ;# HV NWell bottom: NMOS Activ top 1.32 + NW.d1 0.62 (NWell space to N+Activ inside ThickGateOx)
set ::celab::T(hv_pdiff_y1)    2.56            ;# HV PMOS Activ bottom: NWell bottom + NW.c1 0.62 (NWell enclosure of P+Activ inside ThickGateOx)
set ::celab::T(hv_pdiff_y2)    4.04            ;# HV PMOS Activ top = hv_pdiff_y1 + hv_pmos_w
set ::celab::T(hv_psd_p_y1)    2.16            ;# HV pSD over the PMOS area, bottom: PMOS gate bottom - pSD.i1 0.40 (pSD enclosure of PFET gate inside ThickGateOx; 0.84 above the NMOS gates >= pSD.j1)
set ::celab::T(hv_psd_p_y2)    4.44            ;# HV pSD over the PMOS area, top: PMOS gate top + pSD.i1 0.40
set ::celab::T(hv_ntap_y1)     4.47            ;# HV ntap Activ bottom: pSD strip top + pSD.d1 0.03 (pSD space to N+Activ in NWell); 0.15 below VDD as the 1.2 V tie
set ::celab::T(hv_ntap_y2)     4.77            ;# HV ntap Activ top: 0.15 above VDD (0.30 tie, as the 1.2 V template)
set ::celab::T(hv_nwell_y2)    5.39            ;# HV NWell top: ntap top + NW.e1 0.62 (NWell enclosure of an N+ tie inside ThickGateOx); merges with the flipped row's NWell
set ::celab::T(hv_nwell_x_ext) 0.62            ;# HV NWell past the cell edge: NW.e1 0.62 around the ntap Activ that runs to the edge (and NW.c1 for the PMOS)
set ::celab::T(hv_activ_x_margin) 0.105        ;# HV device Activ to cell edge: half of Act.b 0.21 (two cells abutted); the gate is then 0.445 from the edge (> Gat.b1 0.25 / 2)
set ::celab::T(hv_tgo_x_ext)   0.27            ;# ThickGateOx past the cell edge: TGO.a 0.27 over the tie Activ that runs to the edge
set ::celab::T(hv_tgo_y1)     -0.42            ;# ThickGateOx bottom: ptap Activ bottom -0.15 - TGO.a 0.27
set ::celab::T(hv_tgo_y2)      5.04            ;# ThickGateOx top: ntap Activ top 4.77 + TGO.a 0.27 (rows sharing a rail overlap: TGO.e merge)
set ::celab::T(L_thkox)        44              ;# ThickGateOx (kit layer map 44/0)
set ::celab::T(hv_sites)       8               ;# celab_alarm_hv_1 width: the kit generator's nf=4 strip is 3.62 um (5 contacts + 4 x 0.45 gates at 0.83 pitch) + 2 x hv_activ_x_margin = 3.84 = 8 sites
set ::celab::T(hv_pin_h)       0.30            ;# HV input pin pad height: Via1 0.19 + 2 x V1.c1 0.05 = 0.29, on the grid pair
set ::celab::T(hv_pin_w)       0.30            ;# HV input pin pad width: 0.30 x hv_pin_h 0.30 = 0.09 um2 = M1.d (0.26 wide failed M1.d in kit DRC)
set ::celab::T(hv_site_name)   celab_hv_site   ;# LEF SITE of the 3.3 V rows (views/celab13.lef defines it: CLASS CORE, SYMMETRY Y as the kit's CoreSite, SIZE hv_site_w BY hv_row_h)
#--- issue 12 (i12m): integration method ----------------------------------
set ::celab::T(char_method)    gear            ;# ngspice integration of the delay and stateful leakage decks: the trapezoidal rule rings in capacitor currents, so the supply-charge integrator and the supply current read noise: celab_rostage_1 A->Y fall_power at typ jumped -0.0031..+0.0015 pJ between neighbours with trap, smooth (-0.0012..+0.0076 pJ) with gear, delays within 0.2 % (measured); the held state of celab_mtrng_1 read +78 nA (typ) / -150 nA (fast) supply current with trap at 24 ns and +-8 nA up to 400 ns, -0.1389 nA steady from 24 to 400 ns with gear; CPU 1.52 s against 1.35 s for that deck
set ::celab::T(char_settle_load) 30.0          ;# ns, added to char_settle at the largest load of a delay deck (in proportion below it): with 8 ns alone the slowest outputs (celab_mtrng_1 Q 6.1 ns, celab_shield_1 Y 3.8 ns 20-80 % at slow, 0.3 pF) had not settled at the reading, and the static current read there held the load's charging tail: energy -0.003 pJ at 0.3 pF (shield_1, typ) where the supply delivers the load; 8 + 30 ns is 8 time constants of the 6.1 ns edge, the tail then < 1 fJ (estimate from tau = t20-80 / ln 4)
