# Row 1 and the loop delay on the extracted core

Row 1 (signoff/core.limits.toml): at ss_1v08_m20c, over 40 mismatch samples, an input 2 mV beyond the sample's
offset after a period of the opposite decision gives at least 250 mV of the right sign at dp - dn 307 ps after
L1's sampling edge. The project row loop_delay asks 0.76 to 0.84 T at every corner. Figures are from the
comparator bench on the extracted core (`make netlist layout && signoff sim signoff/core.toml comparator
--corner C --samples 0 --out DIR`) unless a line says otherwise. Trials marked "netlist trial" ran the same
bench by hand on an extracted netlist whose devices or wiring capacitors were changed by a script, to choose
what to draw; they are not results.

## 0. Drawn core as merged (commit ff9d7a0)

| corner | decision | hysteresis | preamp delay | switching | loop delay |
|---|---|---|---|---|---|
| tt_1v20_27c | -300.9 mV | 3.0 mV | 132 ps | 528 ps | 0.894 T |
| ss_1v08_m20c | -295.4 mV | 4.8 mV | 127 ps | 533 ps | 0.827 T |

Schematic with 5 fF wire estimates: +390 mV, 211 ps, 0.808 T at tt_1v20_27c. Netlist trials at tt_1v20_27c:
no wiring capacitance +402 mV, 0.776 T; every wiring capacitor halved -37.7 mV; L1's nets without wiring
+200 mV. At ss_1v08_m20c without any wiring capacitance the same circuit reads only +326.5 mV and 0.723 T
(run /work/runs/cs/exp/ss_w0): the layout alone cannot bring row 1 to 330 mV there.

Wiring of the critical nets (fF, summed over the net; in brackets the part between the two nets of a pair):
pre_p 18.3, pre_n 17.8 (6.6); first_p 39.0, first_n 40.0 (17.1); second_p 25.6, second_n 25.6 (9.8);
dp 45.1, dn 46.2 (19.3). Inside one cml_latch qp 16.4, qn 16.9 (7.5), hold 11.3, tail 19.1, track 7.8: the
latch cell's own straps make 33 of first_p's 39 fF, the core's routing about 3.

## 1. Latch outputs apart, in the order of the next latch's inputs

cml_latch's row 1 had its qn and qp straps 0.21 um apart over the whole 20 um cell (qn above qp), the source
strap (track, hold) below them. Now qp runs 0.6 um above the row's centre beside the dp gate strap, qn 0.6 um
below it beside dn, the source strap between them, and both output straps start at their first via instead
of the west edge; the load resistors exchanged places so that each one's jumper crosses one strap only. The
outputs now leave in the order of the next latch's inputs (qp above qn, as dp above dn). Inside the cell qp
11.9, qn 12.1 fF (2.5 between them). Core: first_p 29.1, first_n 29.9 (6.7); second_p 20.1, second_n 20.7
(4.5); dp 35.6, dn 36.0 (8.9). Run /work/runs/cs/a1_*.

| corner | decision | hysteresis | preamp delay | switching | loop delay |
|---|---|---|---|---|---|
| tt_1v20_27c | -135.7 mV | 2.4 mV | 95 ps | 510 ps | 0.880 T |
| ss_1v08_m20c | -268.8 mV | 3.0 mV | 99 ps | 514 ps | 0.615 T (sine switching 124 ps, spread 64 ps) |

Waveforms at ss_1v08_m20c (the deck rerun with more nodes written, /work/runs/cs/exp/wav_a1ss): the input
steps from -20 to +2 mV about 20 ps after an L1 edge, and the preamplifier's output crosses zero only 240 ps
after that edge (-20.6 mV when L1 begins to track, +5.0 mV at the next edge). L1 tracks a negative input for
most of its track half period and starts its hold at -35 mV: it is not L1's own memory but the delay from
the input through the preamplifier into L1 that loses the decision. ck1 is 0.30 V per side there (0.663 to
0.968 V), so XM10 (gate at 0.663 V, outputs near 0.85 V) does not conduct at all at this corner.

## 2. Preamplifier outputs apart (commit 7f824ab)

The same arrangement in the preamplifier's two stages (in-phase output beside its stage's positive gate strap,
the other beside the negative one, the tail strap between), its output straps starting at their first via:
pre_p 13.8, pre_n 15.0 fF (2.6 between them). Run /work/runs/cs/a2_ss_1v08_m20c:

| corner | decision | hysteresis | preamp delay | switching | loop delay |
|---|---|---|---|---|---|
| ss_1v08_m20c | -248.9 mV | 3.6 mV | 87 ps | 512 ps | 0.841 T |

## 3. Netlist trials: what to draw next (ss_1v08_m20c)

Each on the extraction of step 1 or 2, devices multiplied with m (all of a role in the named latches), wiring
unchanged; runs /work/runs/cs/exp/NAME.

| trial | change | decision | hysteresis | loop delay |
|---|---|---|---|---|
| ss_L1x2 | L1 every device x2 | -284.1 mV | 4.2 mV | 1.117 T |
| x1_clk2 | L1 clock pair x2 | -303.3 mV | 4.8 mV | 0.792 T |
| x2_i15 | L1 load, tail, cross pair x1.5 | -197.8 mV | 2.4 mV | 0.862 T |
| x3_p2_15 | preamplifier second stage x1.5 | -263.8 mV | 3.0 mV | 0.846 T |
| x4 | L1 x1.5 with its data pair, second stage x1.5 | -145.4 mV | 2.4 mV | 0.850 T |
| x6 | L1 L2 L3: load, tail, cross pair x1.5 | -76.5 mV | 1.8 mV | 0.796 T |
| x7 | L1 L2 L3: load, tail, cross pair x2 | +21.4 mV | 1.2 mV | 0.761 T |
| x9 | x7 and every data pair x1.5 | +15.0 mV | 1.2 mV | 0.738 T |
| x10 | x7 and preamplifier second stage x2, first stage load and tail x1.5 | +22.5 mV | 1.2 mV | 0.737 T |
| x11 | x7 with L1 x3 | +26.7 mV | 1.2 mV | 0.827 T |

More current on a lower load, at the same swing and loop gain, helps in every latch; a wider clock pair, a
wider data pair or a faster preamplifier does not (the clock pairs and data pairs load ck1, ck3 and the
preamplifier, and a faster preamplifier alone moves only the loop delay).

## 4. Latches at twice the current

cml_latch: loads rppd 2 um by 2.75 um (half the resistance), tail 96 um (ng 24, 4 um fingers), cross pair
16 um each (four two-finger units each, ABBAABBA); data pair, clock pair and XM10 unchanged. The swing loop's
replica needs no change: its load is now 16 latch loads and its tail 1/16 of a latch tail, the same ratio.
The cell grew from 20 x 17.2 to 26.4 x 19.2 um and its wiring with it: qp 18.1, qn 18.2 fF (3.8 between
them), hold 18.7, tail 28.4 fF. Core: first_p 41.6, first_n 42.4 (9.3); second_p 26.5, second_n 27.0 (5.9);
dp 48.4, dn 48.7 (11.6); pre_p 14.1, pre_n 15.0 (2.8). Runs /work/runs/cs/a3_*.

| corner | decision | hysteresis | preamp delay | switching | loop delay |
|---|---|---|---|---|---|
| tt_1v20_27c | +63.1 mV | 1.2 mV | 82 ps | 266 ps | 0.825 T |
| ss_1v08_m20c | -41.2 mV | 1.8 mV | 88 ps | 398 ps | 0.797 T |
| ss_1v08_85c | +3.9 mV | 0.6 mV | 102 ps | 288 ps | 0.714 T (sine switching 163 ps) |
| ff_1v32_m20c | +396.6 mV | 2.4 mV | 67 ps | 218 ps | 0.796 T |
| ff_1v32_85c | +191.9 mV | 0.6 mV | 75 ps | 236 ps | 0.811 T |

Waveforms at ss_1v08_m20c (/work/runs/cs/exp/wav_a3ss): the tank-like source steps 15 ps after an L1 edge;
the input at the pins crosses zero 95 ps later (1.5 kohm on about 25 fF), the preamplifier's output 83 ps
after that, 190 ps after the edge; L1 starts its hold at -16.8 mV for a preamplifier output of +6.3 mV and,
with ck1 only 0.31 V per side, keeps following its input during the hold rather than regenerating: +1 mV
150 ps after the edge. Firm decisions reach only about 195 mV at 307 ps (about 300 mV in step 1).
Netlist trials on this extraction: L3 back at its old current -94.7 mV (y1), L2 and L3 back -199.8 mV (y2).

Netlist trials on this extraction at ss_1v08_m20c: full-swing pulse clocks in place of the clock shaper
(COMPARATOR_CLOCKS=pulse, p_a3ss) +52.1 mV and 0.894 T, so ck1's and ck3's small swing is not the whole of
the loss; the preamplifier's wiring removed (w_pre0) -12.4 mV, preamplifier delay 52 ps; every latch's wiring
removed (w_L0) +151.1 mV and 0.656 T. The latches' own wiring (qp, qn, hold and tail inside the cell) is still
the largest part, and the rest is the circuit: even with no wiring at all the first cut read 326 mV here.
At ss_1v08_85c the loop delay moves steeply with L3's current: 0.914 T with the latches at their old current
(h_ss85), 0.714 T at twice it.


## 5. Netlist trials on step 4's extraction (ss_1v08_m20c unless named)

| trial | change | decision | hysteresis | loop delay |
|---|---|---|---|---|
| q1_ss85 | ss_1v08_85c, L3 at 1.5 times the first cut's current | -1.9 mV | 0.6 mV | 0.799 T |
| q2_ss85 | ss_1v08_85c, every latch at 1.5 times | -25.7 mV | 1.2 mV | 0.832 T |
| q3_tt | tt_1v20_27c, L3 at 1.5 times | +64.8 mV | 1.2 mV | 0.853 T |
| q4_ff85 | ff_1v32_85c, L3 at 1.5 times | +218.6 mV | 0.6 mV | 0.828 T |
| z1 | every latch at 3 times | +16.7 mV | 0.6 mV | 0.686 T |
| z3 | every clock pair x2 | -277.6 mV | 6.6 mV | 0.828 T |
| z4 | L1 and L2 at 3 times, L3 at 2 | +11.0 mV | 0.6 mV | 0.827 T |
| r1 | L1's cross pair 12 um | +5.8 mV | 1.8 mV | 0.810 T |
| r2 | every cross pair 12 um | +32.1 mV | 0.6 mV | 0.704 T |
| r3 | L1's cross pair 8 um | +22.1 mV | 1.8 mV | 0.852 T |
| r5 | L1's and L2's cross pairs 8 um | +36.2 mV | 0.6 mV | 0.639 T |
| t1 | preamplifier second-stage loads at 2/3 (less gain, output common mode higher) | -50.7 mV | 1.8 mV | 0.795 T |
| t2 | the same loads at 1/2 | -58.4 mV | 1.8 mV | 0.801 T |
| w_L1z | L1's wiring removed (first_p, first_n and both cells' inner nets) | +46.3 mV | 1.8 mV | 0.785 T |
| w_L3z | L3's wiring removed (dp, dn and both cells' inner nets) | -25.1 mV | 1.8 mV | 0.740 T |

No single latch cell holds the loop delay at every corner: with L3 at twice the current ss_1v08_85c reads
0.714 T, at 1.5 times tt_1v20_27c reads 0.853 T. A weaker cross pair in L1 helps the 2 mV decision (L1 keeps
less of its held state through a track phase that ck1's 0.31 V per side steers only in part), but moves the
loop delay by up to 0.2 T either way, since the partly steered latches let the firm decision through earlier
or later. Neither is near the 250 mV of row 1.

## Where this stands

Kept: step 4 (commit da6af94). Row 1 is not met: -41.2 mV at ss_1v08_m20c nominally, so the 40 mismatch
samples were not run. The loop delay holds at four corners and misses at ss_1v08_85c (0.714 T). What the
trials point to: the latches' own wiring is still worth about 190 mV at ss_1v08_m20c (w_L0), L1's alone
about 90 mV (w_L1z); more latch current helps every latch (x6, x7, z1); and at the ss corners, where ck1 is
0.31 V and ck3 0.18 to 0.26 V per side, the loop delay swings by up to 0.2 T with any latch change. That the
latches steer their tails only in part there is a likely reading, not a shown one: a twice wider clock pair
(z3, ck1 0.54 V differential peak to peak against 0.62 V) made things worse, not better. Open: the clock
swing at the ss corners (clock_shaper), the latch's inner wiring (hold and output straps beside every finger
of the cross pair), and L3's current against the loop delay's corner spread.

(Later the twice-current latches were taken back, as the README's run H states: they broke the schematic loop at
ss_1v08_85c, feedback_sign 0.605.)

## 6. The clock shaper's swing at the ss corners (branch cks, commit 741e50c, not merged)

Every CML tail of the clock shaper on a swing loop (a replica half way from vdd to an NMOS diode, so that a
driver side swings about vdd less one NMOS Vgs), lower driver loads, wider s3 and s2, ck3's 108 um lag load
removed. The clock shaper bench on the core's schematic at ss_1v08_m20c: ck1 449.7 mV and ck3 483.4 mV per side
(376.6 and 265.0 mV before), 6.43 mA (4.47 before), 9.54 mA at tt_1v20_27c (7.43). Comparator bench on the
extraction, nominal sample (runs /work/runs/cks/exp/cmp_fin_CORNER):

| corner | decision | loop delay | before |
|---|---|---|---|
| ss_1v08_m20c | -230.8 mV | 0.833 T | -252.5 mV, 0.841 T |
| ss_1v08_85c | -209.9 mV | 0.847 T | -70.6 mV, 0.878 T |
| tt_1v20_27c | -157.9 mV | 0.807 T | -66.1 mV, 0.853 T |
| ff_1v32_m20c | +443.6 mV | 0.775 T | +396.3 mV, 0.825 T |
| ff_1v32_85c | +88.1 mV | 0.776 T | +267.5 mV, 0.826 T |

(runs /work/runs/cks/exp/cmp_fin_CORNER at the ss_1v08_m20c and ff_1v32_85c corners, /work/runs/cks/cmp_CORNER at
the other three; before: /work/runs/cks/exp/cmp_base and cmp_base_CORNER.) The loop delay then misses only at
ss_1v08_85c, but the 2 mV decision is worse at three corners, since ck3's lead no longer follows the corner.

Trials in the same bench with ideal pulse clocks at ss_1v08_m20c (bench script changed by hand, not kept): rail
to rail +93.9 mV, vdd to vdd - 0.7 V -94.4 mV, vdd to vdd - 0.5 V -175.6 mV. A swing held at 0.45 vdd decided
a period late at ff_1v32_85c (-469 mV). So a larger CML clock alone moves row 1 by about 20 mV at ss_1v08_m20c
and costs 90 to 180 mV at three other corners; even rail-to-rail clocks leave it at +94 mV. The latch's reset device XM10
needs its gate well below the outputs less |Vtp| (0.56 V there), which only a rail-to-rail ckn gives. In the
whole loop on the extraction at ss_1v08_m20c (run /work/runs/cks/loop_ss) the divider now runs and valid rises
at 124.2 ns, but dac_switch's clock converter still loses dclk after about 40 ns. Not merged: it does not reach
row 1, and it adds 2 mA at typical.

## Figures of the last whole run

Run K (clean-clone `.ci/run` at commit 2c83892): row 1 on the extraction -321.9 to -172.9 mV over 39 of the 40
samples at ss_1v08_m20c; sample 11 gives no value (the bench's measurement of the decision's falling edge finds
none in its window); loop delay 0.853 T at tt_1v20_27c, 0.841 and 0.879 T at the ss corners, 0.825 and 0.826 T
at the ff corners.
