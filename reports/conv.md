# Convergence of the Liberty tables (issue 12)

Every timing arc of every cell of views/celab13_<corner>.lib run again with the fine
settings (`bin/celab conv`: maximum step 1 ns / `char_fine_div` 4 = 0.25 ns, reltol
`char_fine_reltol` 1e-4, trtol 1, Gear, chgtol 1e-16; the table: 1 ns, 3e-4) and compared
point by point: delay within 1 %, transition within 2 %, or 2 ps, whichever is larger.
Measured 2026-12-16 on this branch's tables (build/r3, byte-equal to views/), `taskset -c 2,3,4`,
3 ngspice at once, each corner run afresh; the machine was shared (other sessions, and on
this branch a regeneration and a CI run beside the last four corners), so CPU figures vary
by about 1.3x between runs of nearly the same work (fast_1p65V_m40C: 225 s here, 317 s on the tables before the last celab_mtrng_1 change).
"tolerance used": the largest error / tolerance of any point (1.00 would fail).

| corner | result | points | worst delay | worst transition | tolerance used | over | decks | CPU s |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | pass | 7364 | 1.38 % (celab_mtrng_1 CLK->Q cell_rise [3][0] table 0.08442 fine 0.08561) | 1.59 % (celab_mtrng_1 CLK->Q rise_transition [1][5] table 2.415 fine 2.377) | 0.82 (celab_mtrng_1 CLK->Q cell_rise [2][6] table 1.985 fine 1.969) | 0 | 40 | 200 |
| slow_1p08V_125C | pass | 7364 | 0.87 % (celab_mtrng_1 CLK->Q cell_rise [0][6] table 3.172 fine 3.145) | 1.45 % (celab_mtrng_1 CLK->Q rise_transition [0][6] table 6.164 fine 6.076) | 0.87 (celab_mtrng_1 CLK->Q cell_rise [0][6] table 3.172 fine 3.145) | 0 | 40 | 255 |
| fast_1p32V_m40C | pass | 7364 | 2.18 % (celab_mtrng_1 CLK->Q cell_rise [3][0] table 0.05176 fine 0.05291) | 1.56 % (celab_mtrng_1 CLK->Q rise_transition [2][0] table 0.1857 fine 0.1828) | 0.78 (celab_mtrng_1 CLK->Q rise_transition [2][0] table 0.1857 fine 0.1828) | 0 | 40 | 282 |
| typ_1p50V_25C | pass | 7364 | 1.79 % (celab_mtrng_1 CLK->Q cell_rise [3][0] table 0.06273 fine 0.06387) | 1.89 % (celab_mtrng_1 CLK->Q rise_transition [2][4] table 1.082 fine 1.062) | 0.95 (celab_mtrng_1 CLK->Q rise_transition [2][4] table 1.082 fine 1.062) | 0 | 40 | 274 |
| slow_1p35V_125C | pass | 7364 | 1.18 % (celab_mtrng_1 CLK->Q cell_rise [3][0] table 0.1085 fine 0.1098) | 1.26 % (celab_mtrng_1 CLK->Q rise_transition [3][4] table 1.575 fine 1.555) | 0.82 (celab_mtrng_1 CLK->Q cell_rise [0][6] table 2.167 fine 2.149) | 0 | 40 | 272 |
| fast_1p65V_m40C | pass | 7196 | 2.15 % (celab_glitch_1 CLK->Q cell_rise [6][0] table 0.01847 fine 0.01888) | 1.77 % (celab_mtrng_1 CLK->Q rise_transition [0][5] table 1.197 fine 1.176) | 0.88 (celab_mtrng_1 CLK->Q rise_transition [0][5] table 1.197 fine 1.176) | 0 | 40 | 225 |
| typ_3p30V_25C | pass | 392 | 0.09 % (celab_alarm_hv_1 SET_B->Q_N cell_fall [0][4] table 0.8945 fine 0.8937) | 0.29 % (celab_alarm_hv_1 RESET_B->Q fall_transition [2][0] table 0.09259 fine 0.09232) | 0.13 (celab_alarm_hv_1 RESET_B->Q fall_transition [2][0] table 0.09259 fine 0.09232) | 0 | 4 | 14 |
| slow_3p00V_125C | pass | 392 | 0.10 % (celab_alarm_hv_1 SET_B->Q_N cell_fall [6][6] table 3.702 fine 3.698) | 0.30 % (celab_alarm_hv_1 SET_B->Q_N fall_transition [1][0] table 0.14 fine 0.1396) | 0.15 (celab_alarm_hv_1 SET_B->Q_N fall_transition [1][0] table 0.14 fine 0.1396) | 0 | 4 | 13 |

All eight corners: 1536 CPU-s, 0 points over tolerance. Every worst case but one is
celab_mtrng_1's CLK->Q (its resolution from mid-rail under the defined imbalance, see
views/README.md); the fast_1p65V_m40C worst delay is 0.4 ps (celab_glitch_1 at 2.5 ns CLK
slew and 1 fF). Without celab_mtrng_1 (the same decks, compared again):

| corner | worst delay | worst transition | tolerance used |
|---|---|---|---|
| typ_1p20V_25C | 0.37 % (celab_shield_1 B->Y) | 0.91 % (celab_arbstage_1 A->XB) | 0.42 (celab_arbstage_1 A->XA) |
| slow_1p08V_125C | 0.42 % (celab_shield_1 B->Y) | 0.90 % (celab_arbstage_1 A->XA) | 0.45 (celab_arbstage_1 A->XB) |
| fast_1p32V_m40C | 0.34 % (celab_shield_1 B->Y) | 0.81 % (celab_shield_1 A->Y) | 0.35 (celab_arbstage_1 B->XA) |
| typ_1p50V_25C | 0.52 % (celab_shield_1 B->Y) | 0.91 % (celab_arbstage_1 A->XB) | 0.52 (celab_shield_1 B->Y) |
| slow_1p35V_125C | 0.42 % (celab_shield_2 B->Y) | 1.10 % (celab_arbstage_1 B->XA) | 0.42 (celab_shield_2 B->Y) |
| fast_1p65V_m40C | 2.15 % (celab_glitch_1 CLK->Q) | 1.06 % (celab_arbstage_1 A->XB) | 0.53 (celab_arbstage_1 A->XB) |

`make test` (tests/lib.test `lib-conv`) runs the convergence at typ_1p50V_25C only: it is
where the tables came closest to their tolerance (0.95, celab_mtrng_1 rise_transition
[2][4]; 0.52 for the other cells, beside 0.53 at fast_1p65V_m40C) and it costs about what
any 1.2 V corner costs (200 to 280 CPU-s, 40 decks); all eight corners cost 5 to 6 times
that. `tclsh bin/celab conv` (no -corners) runs every corner.

The fine settings as a reference: against a run at reltol 1e-4, trtol 0.25 and 0.05 ns
(16x finer than the table's step) on 8 decks at typ, slow and fast, the fine run is within
0.24 % on delay and 0.45 % on transition.

After main's generator-built celab_glitch_1 was merged (its layout and Liberty changed), its
12 decks were run again at the six 1.2 V corners (`bin/celab conv celab_glitch_1`, 74.5
CPU-s): 0 points over, worst delay 1.37 % = 0.4 ps (fast_1p65V_m40C, cell_rise [6][0]),
worst transition 0.19 %, at most 0.23 of the tolerance. The tables above for celab_glitch_1
are the painted cell's.
