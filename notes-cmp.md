# Comparator, clock lead and bench: notes for docs/design-notes.md

Figures are schematic, from `signoff sim signoff/core.toml comparator --corner CORNER --samples 0` unless a
line names another command; the commit is given in the report that goes with these notes.

## Comparator bench

The operating point after each `reset` failed in some mismatch samples because every static clock state leaves
one latch holding, and the solver could land on its balanced point. The bench now runs one transient per
sample from an operating point in power-down (en low, clock and DAC sines held at zero), raises en at 0.2 ns
and starts both sines at 118 periods (36.2 ns). Between its phases the transient pauses (`stop when time`),
and the control block reads the last phase and sets the next one's input with `alter @vinput_p[pwl]` and
`alter @vsine_p[sin]`, then `resume`. There is no `reset`, no second operating point and no `rshunt`.

The bias cell brings ib_cmp within 1% of its final value 24 ns after en at tt_1v20_27c and 36 ns at
ss_1v08_m20c (47 ns to 0.1%), and its clock runs only from about 8.5 ns after en at tt. With the sines on from
the start, L1's edge moved by 117 ps between 8.5 and 27 ns as ib_clk settled, and the sequence then arrived a
period late. The sines now start once the bias has settled, and the edge's phase is read again at every pause
(it moves by under 0.2 ps between the fine search and the sequence).

At the first pause ngspice prints "Too many iterations without convergence" and "simulation interrupted",
later pauses print "pause requested"; the run goes on correctly after `resume`. The log check counts these
against the "condition met: stop" lines. `rusage totaltime` prints nothing after a resumed transient, so the
bench takes ngspice's CPU time from the operating system (user plus system time of the ngspice child).
`.options klu` stopped with a singular matrix on a PSP noise node and is not used.

Shortening, per sample: the sines start after an idle power-up with steps of up to 300 ps (the idle 36 ns
take about 500 time points); the coarse ramp spans +-28 mV over 9 periods each way, the fine ramp +-2.5 mV
over 12 (0.42 mV a period); one lead and one trailing period per ramp, two settling periods, the sequence and
a sine run of 10 periods; trtol 14. The full set (`COMPARATOR_LENGTHS=full`: 24 and 24 periods, 8 settling
periods, 2 ps steps, trtol 7) is the reference. At ss_1v08_m20c (nominal) the steps went: 65 s of CPU with
12/14-period ramps and 100 ps idle steps, 56 s with 9/12 periods, 48 s with trtol 14, for 321.2, 321.1 and
321.9 mV and 0.783 T each. Most of the cost is the active part, about 30 time points a period with the clock
shaper, dac_source and dac_switch running; the old bench ran 2 ps steps throughout.

Check of the short set against the full set at ss_1v08_m20c, same design (commit 4ca1fc5's schematics; short
set as in commit f20bb8d and since): decision, loop delay, offset, hysteresis, CPU.

| run | full | short |
|---|---|---|
| nominal | 320.7 mV, 0.7825 T, -0.001 mV, 0.62 mV, 309 s | 321.9 mV, 0.7829 T (trtol trial before f20bb8d), 48 s |
| sample 1 | 351.5 mV, 0.7529 T, -0.216 mV, 1.46 mV, 408 s | 356.6 mV, 0.7463 T, -0.267 mV, 2.31 mV, 37 s |
| sample 2 | 318.1 mV, 0.7919 T, -3.960 mV, 0.62 mV, 427 s | 319.2 mV, 0.7933 T, -3.829 mV, 0.92 mV, 47 s |
| sample 3 | 300.3 mV, 0.8023 T, -3.776 mV, 0.42 mV, 346 s | 300.2 mV, 0.8046 T, -3.755 mV, 0.92 mV, 48 s |

The short set reads the decision 0 to 5 mV higher, the loop delay within 0.007 T and the offset within 0.13 mV;
its hysteresis steps by 0.46 mV, the fine ramp's step.

## Preamplifier

Two resistor-loaded stages cannot give L1 the 20 mV at its edge that four gave. A stage's gain is its gm/Id
times the drop across one load at balance, and the drop is held by the next stage's headroom: the first
stage's output feeds the second stage's pair, whose tail needs about 0.2 V at ss_1v08_m20c, and the second
stage's output is L1's input common mode. With about 0.3 V of drop and gm/Id near 8 each stage gains 2 to 3.5.
In a preamplifier-and-L1 trial deck at ss_1v08_m20c (ideal 34 uA into ib_cmp, CML pulse clocks), 2 mV after
-20 mV gave at L1's edge: 7.7 mV with two copies of the old stage, 11.3 to 11.8 mV with second-stage loads of
rppd 1 um by 4.5 to 6 um (about 1.2 to 1.6 kohm), and lower with more current at the same drop. More gain at
lower current (larger loads) was slower: 6.3 mV at the edge for 16 mV final.

With the second stage's output common mode at 0.70 V (2.6 um, 0.8 mA first stage; 12 um pair, 0.8 mA, 5 um
load second stage) the bench read only 237 mV at ss_1v08_m20c and 2.5 mV of hysteresis: L1's data pair then
leaves its clock switch and tail in triode while tracking, and with ck1's 0.45 V swing at that corner the hold
side keeps part of the tail, so L1 keeps part of its last decision. A second stage on 4.5 um loads (about
0.8 V common mode) read 321 mV nominally, but in mismatch samples 12 and 14 the fine search found no flip:
in sample 12 (ib_cmp 28.5 uA, 16% low from the bias cell's own mismatch) the comparator flipped up at 3.3 mV
and did not flip back down until the preamplifier's output was 20 mV the other way. With 3.4 um second-stage
loads sample 12 read -145 mV (hysteresis 4.2 mV), with 3.1 um loads on both stages 294 mV (2.3 mV), with
3.6 um and 3.1 um 289 mV (1.8 mV). The kept stages: first 8 um pair, 0.8 mA, rppd 1 um by 3.1 um; second
8 um pair, 0.6 mA, rppd 1 um by 3.1 um, about 0.85 V into L1. L1 starts from about 7 mV (sample 12) where
four stages gave 23 mV.

## Loop delay and L3's clock

The sine mode (100 mV differential at the source, 88 mV at the pins; 0.75 fs, 45 degrees from zero at each
estimated sampling instant, so every decision is firm) reads the preamplifier's delay from each input zero
crossing to its output's, and the gates' crossing after the L1 edge that decided it. With four stages and ck3
43 ps ahead of ck1 it read 0.77 T at tt_1v20_27c and ss_1v08_m20c (preamplifier 74 and 80 ps). Two stages cut
the preamplifier's sine delay to 39 to 49 ps, and with the same clocks the loop delay fell to 0.63 to 0.67 T.

ck3 now comes from the same CML stage as ck1 (s3, whose two 44 fF MIM delay capacitors gave way to the ck3
driver's gates, so ck1's delay hardly moves). With ck3 2.8 ps ahead of ck1 at every corner the loop delay read
0.732 (ff_1v32_85c), 0.737 (ff_1v32_m20c), 0.765 (tt), 0.795 (ss_1v08_m20c) and 0.808 T (ss_1v08_85c): the
preamplifier (39 to 49 ps) and L3 after its opening (32 to 47 ps) both slow down at the ss corners, a spread of
0.076 T against a window of 0.08 T. A gate load like three latch clock pairs (24 um) on each side of ck3 made
it lag ck1 by 9 ps, which put the corners at 0.761 to 0.836 T, inside by 1 to 4 ps only.

A fixed lag cannot track the corner, and CML stage delays (rppd times gate capacitance) move the wrong way or
too little. What tracks is ck3's edge rate: its differential swing is smallest at ss_1v08_m20c and largest at
ff_1v32_85c. An rppd from ck3p to the shaper's footer node (tail_ground, so nothing flows in power-down) pulls
ck3p below ck3n on average; L3 opens when ck3p - ck3n falls through zero, so it opens earlier by that offset
over the edge's slope, more where ck3 is slow. With a 9 um resistor and 48 um of gate load the spread fell from
0.076 to 0.023 T; with 80 um of load the ss corners came out below the fast ones. With 56 um and 18 um, and the
second preamplifier stage on 4.5 um loads, the loop delay read 0.774 to 0.817 T; the preamplifier on 3.1 um
loads is faster (sine delay 33 to 43 ps) and moved the fast corners to 0.758. With 88 um of gate load and a 1 um by
30 um resistor (ck3p about 40 mV below ck3n) four corners read 0.774 to 0.815 T (commit 886cb0d, with the divider
still on ck3; ff_1v32_m20c not run).

The gate load lowers ck3's swing: with the 24 um resistor and 88 um of load its differential amplitude was
0.26 V at ss_1v08_m20c (ck1 0.44 V) and 0.67 V at ff_1v32_85c (ck1 0.93 V). L3 still resolves with it, but the
divide-by-two latch, clocked from ck3 through its coupling capacitors, stopped at ss_1v08_m20c: one rising
edge of clk_seq in the clock shaper bench (ck3 swing 265 mV per side), where it was sized for 0.42 to 0.45 V.
Clocked from s3 instead it gave one edge too. The divider now takes ck1 (414 mV per side at ss_1v08_m20c in a
75 ns trial of the clock shaper bench: 4 rising edges of clk_seq between 50 and 74.5 ns after the start, en at
12 ns; the design before these changes, with ck3 at 451 mV, gave 6). Its coupling capacitors moved from ck3
to ck1, which took 7 ps of ck3's lag; the gate load is 108 um and the skew resistor 36 um to put it back.
The clock shaper bench at ss_1v08_m20c (`signoff sim signoff/kresa.toml clock_shaper`, commit 2d12e34) then
reads 7 rising edges of clk_seq in its 8-period window from 62 ns (one fewer than a divider running from the
window's start: it starts later), none while stopped and 8 after the restart; ck1 416 mV and ck3 262 mV per
side, ck3p's top 170 mV below vdd, ck3 rising 27 ps after ck1, duty 49.7%, 4.4 mA running and 13 nA in
power-down.

The skew ties L3's opening to ck3's swing and so to ib_clk: over the 40 mismatch samples at ss_1v08_m20c
the loop delay spreads far more than between corners (0.64 to 0.84 T with the 24 um resistor, nominal 0.761),
because the bias cell's own mismatch moves ib_clk and ib_cmp by up to -16% (sample 12) and the clock swing with
them. The row is nominal at each corner; the loop will see this spread.

## Late decisions

L3 opens 10 to 19 ps after ck1's falling edge, that is after L2 has begun to hold, so a firm decision (the sine)
switches the gates at one instant per corner: 207 to 210 ps after L1's edge, 195 ps at ss_1v08_m20c. A 2 mV decision after the opposite period crosses later where L2 has not resolved when L3 opens, and
L3 passes its late regeneration on: within 1.3 ps at tt_1v20_27c and the ff corners, 19 ps later at
ss_1v08_m20c and 34 ps at ss_1v08_85c (switching_ps against switching_sine_ps, commit 2d12e34), up to 247 ps after L1's
edge in mismatch sample 12 at ss_1v08_m20c. A near-metastable decision can move the gates as late as L3's
closing, half a period after it opens; a shorter transparency needs a narrower L3 clock.

At ss_1v08_85c the later L3 leaves the 2 mV decision at 307 ps at only 158 mV (row 1 is held at
ss_1v08_m20c, where the 40 samples read 262 to 353 mV).

## Result (schematic, commit 2d12e34)

`signoff sim signoff/core.toml comparator -j 2`: comparator_decision 261.7 to 353.2 mV over 40 samples at
ss_1v08_m20c (sample 12 lowest; limit 250), loop_delay 0.773 (ss_1v08_m20c), 0.786 (ff_1v32_85c), 0.788 (ff_1v32_m20c), 0.808
(tt_1v20_27c) and 0.814 T (ss_1v08_85c), 44.7 s of CPU a sample (29.8 CPU-minutes for the 40), measured with the machine's other jobs running.
