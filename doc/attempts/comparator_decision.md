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

