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
too little. What tracks is ck3's edge rate: its differential swing is about 0.32 V at ss_1v08_m20c and 0.75 V
at ff_1v32_85c. An rppd of 1 um by 18 um from ck3p to the shaper's footer node (tail_ground, so nothing flows
in power-down) pulls ck3p 53 to 68 mV below ck3n on average; L3 opens when ck3p - ck3n falls through zero, so
it opens earlier by that offset over the edge's slope, more where ck3 is slow. With a 9 um resistor and 48 um
of gate load the spread fell from 0.076 to 0.023 T; with 80 um of load the ss corners came out below the fast
ones. The kept values are 18 um and 56 um: the loop delay reads 0.774 (ff_1v32_85c), 0.776 (ff_1v32_m20c),
0.800 (tt_1v20_27c), 0.783 (ss_1v08_m20c) and 0.817 T (ss_1v08_85c); ck3's falling edge (L3's opening) is 4 to
11 ps after ck1's, its rising edge 18 to 26 ps after.

The gate load lowers ck3's swing: 0.32 V (differential peak) at ss_1v08_m20c instead of 0.45 V, 0.54 V at
tt_1v20_27c. L3 still holds and tracks at every corner in the bench; the divider, clocked from ck3 through its
coupling capacitors, needs its own check in the clock shaper bench.

## Late decisions

L3 now opens after L2 has held for 4 to 11 ps, so a firm decision switches the gates at one instant per corner
(switching_sine_ps, 186 to 203 ps after L1's edge). A 2 mV decision after the opposite period crosses 0 to 1 ps
later at tt_1v20_27c and the ff corners, 12 ps later at ss_1v08_m20c and 24 ps later at ss_1v08_85c
(switching_ps against switching_sine_ps): L2 has not resolved when L3 opens there, and L3 passes its late
regeneration on. A near-metastable decision can still move the gates later, up to L3's closing; L3 is
transparent for half a period.
