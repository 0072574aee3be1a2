# Row dac_late_switches: L3 transparent only briefly

The row asks no steering-gate crossing with more than 10% of Ipk flowing (loop bench, switches_above_10pct). As
built (commit d699c82) it reads 4 at tt_1v20_27c, 1 at ff_1v32_85c, 26 at ss_1v08_m20c and 0 at ff_1v32_m20c, and
at ss_1v08_85c the loop gives no record (dout within 61 ps of a dclk edge). L3 tracks while ck3p < ck3n, for about
half a period, so a decision that L2 resolves late reaches the gates in the middle of a pulse (design notes,
Comparator, L3's clock and the comparator bench, Late decisions). The aim: ck3 shaped in the clock shaper alone so
that L3 opens where it opens now (its opening sets the switching instants, the dac_sin trim, row 1 and the loop
delay) and closes about a quarter period later, holding over the pulse's top. The comparator cells and
spice/core.spice are not touched.

"Hand run" means the deck that `signoff sim signoff/kresa.toml clock_shaper --corner C --out
/work/runs/ck3/base_cs_C` wrote at commit d699c82 (the bench as it is: the real bias cell, en at 12 ns, the core on
ck1 and ck3, a 10 mV input step every 1.5 ns), cut at 40 ns (tt_1v20_27c) or 50 to 55 ns (ss_1v08_m20c), with ck1,
ck3, dp, dn and the new nodes written out, and the clock shaper's subcircuit in cells.spice edited as the attempt
says; the decks, cells and waveforms are in /work/runs/ck3/dev. Figures over the last 3 ns: L3's opening (falling
crossing of ck3p - ck3n) after ck1's falling crossing, how long it stays open, the lowest ck3p - ck3n while open
(how far L3's clock pair is steered), and the gates' crossing after L1's edge. The hand run of the unchanged deck
reads, at tt_1v20_27c: opens 16.0 to 16.3 ps after ck1 falls, open 164 ps, ck3p - ck3n down to -0.49 V, gates
205 ps after L1's edge; at ss_1v08_m20c (50 ns, ib_clk not quite settled): 10.7 to 11.5 ps, 175 to 178 ps, -0.28 V,
191 ps. The bench's own figures at commit d699c82: ck3's rising crossing 24.3 ps (tt) and 26.6 ps (ss_1v08_m20c)
after ck1's, ck3 454 and 262 mV per side, 7.43 and 4.43 mA (runs /work/runs/ck3/base_cs_tt and base_cs_ssm20).

## 1. Tail switch under the ck3 driver, shut phase from the clock chain

The ck3 driver's tail current passes through a switch pair: one device (open) under the driver pair, the other
(shut) from ck3n to the same tail, so that while the shut phase is high the driver's current holds ck3n low and L3
holds: ck3 is the AND of the driver's phase and the open phase, with no current added. The shut phase is an 8 um
CML stage of 1 mA with 1 um by 2.2 um rppd loads under a common 2 um by 1.6 um rppd (levels 0.2 V below vdd at
typical). Hand runs at tt_1v20_27c:
- shut stage on s3 (the driver's own input): ck3 never opens (ck3p - ck3n stays above +0.2 V). ck3 lags s3 by about
  50 ps (the 108 um gate load), and the shut stage turns the tail off before ck3 has moved;
- with a 24 um gate load on the shut nodes: the same;
- shut stage after a further 8 um copy stage of s3: the same;
- shut stage on ck1 with a 24 um gate load: opens 35 ps late and for 3 to 10 ps.
A phase one or two stages after s3 comes too early: the closing edge has to come about 130 ps after s3's, nearly
half a period.

## 2. Shut phase from the opposite half period: s1 or the sine

The shut stage takes the opposite edge of a stage before s3, so that it comes about a quarter period after the
opening. Hand runs at tt_1v20_27c, the ck3 driver, its 108 um gate load and 36 um skew resistor as built:
- on s1: opens 21.4 to 21.7 ps after ck1 falls (5 ps late), open 122 ps (0.40 T), ck3p - ck3n to -0.29 V;
- on the sine (the pair's gates on sine_gate and input_bias, the shaper's own input): opens 24.7 to 25.7 ps (9 ps
  late), open 96 to 97 ps (0.31 T), only -0.17 V; the switch pair's tail sits at 0.12 to 0.18 V and the driver's
  tail device leaves saturation;
- the same with the skew resistor at 24 um instead of 36 um: 23.4 to 25.6 ps, 98 to 101 ps, -0.18 V;
- the same at ss_1v08_m20c (55 ns): opens 36.8 to 39.0 ps after ck1 falls (26 ps late), 60 to 63 ps, -0.05 V;
- on the sine, no level shift, 32 um switch pair, ck3's gate load 72 um: opens 44 ps after ck1 falls (28 ps late),
  60 ps, -0.10 V.
The opening moves late because ck3's node is slow (450 ohm loads on about 250 fF: its time constant is longer than
the window): it now holds for three quarters of a period, so ck3p rises nearer vdd and ck3n falls further before
each opening, and the next opening needs longer to cross. The skew resistor cannot pull that back.

## 3. Fast ck3 node after a delay stage

The opening's delay moved before the ck3 driver: a copy stage s4 of s3 drives the ck3 driver, ck3 loses its gate
load and skew resistor (and its loads widen), and the tail switch and the shut stage on the sine stay as in 2.
Hand runs:
- s4 8 um with a 16 um gate load and a 50 um skew resistor on s4p, ck3 loads 2 um: tt 40.7 to 41.7 ps, 62 to 64 ps,
  -0.16 V;
- s4 8 um, no load, no skew: tt 28.7 to 29.3 ps, 79 ps, -0.25 V;
- the same with ck3 loads 3 um by 3.2 um: tt 18.7 to 19.3 ps, 86 ps, -0.24 V;
- with a 60 um skew resistor on s4p, at ss_1v08_m20c (50 ns): 27.6 to 33.3 ps, 49 to 60 ps, -0.06 V;
- s4 24 um (the load on s3 that the ck3 driver was), 1 mA, ck3 loads 3 um: tt 21.8 to 22.4 ps (6 ps late), open 74 ps
  (0.24 T), -0.19 V, gates 213 to 215 ps after L1's edge; ss_1v08_m20c (55 ns) 29.4 to 30.7 ps (19 ps late), 49 to
  51 ps, -0.06 V;
- the same with the ck3 driver's tail at 3 mA, 4 um loads and a 48 um switch pair, at ss_1v08_m20c: 43 to 46 ps,
  28 to 31 ps, -0.02 V; with a 40 um skew resistor on s4p as well: 43 to 50 ps, 17 to 30 ps, -0.02 V.
At ss_1v08_m20c the shaper's stages run at 0.64 of their typical current and its clocks are nearly sinusoidal (ck1
0.37 V per side): s4 needs about 65 ps to steer the driver across, ck3 crosses 43 ps after s4 does, and the shut
phase, which follows the sine and not the chain, comes before ck3 has swung. The window is then short and shallow
at ss_1v08_m20c and late everywhere.

## 4. The fast-node cut in the loop and the comparator bench

The last cut of 3 (s4 24 um, ck3 loads 3 um by 3.2 um, no gate load or skew resistor on ck3, the tail switch of
32 um and the 8 um shut stage of 1 mA on the sine) in xschem/clock_shaper.sch, not committed. Loop bench at -6 dBFS
(`signoff sim signoff/kresa.toml loop --corner C --out /work/runs/ck3/loop_t5_C -j 1`; the -10 dBFS run stopped),
against the figures as built (pending list, runs E and F):

| figure | tt_1v20_27c | ss_1v08_m20c |
|---|---|---|
| switches_above_10pct | 1 (4) | 45 (26) |
| replica_db | 23.00 (21.1) | void: the 814 MHz line 6.6 dB from the replica, 6.96 read (25.2) |
| pulse_fundamental_per_peak | 0.3641 (0.363 to 0.371) | 0.3305 (0.349) |
| pulse_history_pct | 5.60 (4.8 to 8.8) | 6.97 |
| switched_pct | 4.18 (1.6 to 2.9) | 25.95 (10.7) |
| applied_error_db | 0.78 (0.31) | 2.00 (1.26) |
| dout_margin_ps | 114.8 | 72.9 |
| bin66, bin67 dBc | -20.40, -30.49 | -20.65, -4.04 |
| power_mw | 18.68 (16.5) | 11.34 |

Comparator bench at ss_1v08_m20c, nominal (`signoff sim signoff/core.toml comparator --corner ss_1v08_m20c
--samples 0 --out /work/runs/ck3/cmp_t5_ssm20`): decision 299.0 mV, loop delay 0.8434 T (row 0.76 to 0.84; 0.773
as built), switching 216.4 ps after L1's edge in the sine mode (195 ps as built), L3 49.9 ps after its opening.

At tt_1v20_27c the short window does what it is for: one late switching instead of four and the replica 1.9 dB
higher, but L3 opens 6 ps late, so the trimmed dac_sin phase no longer meets the switching instant (switched
current 4.2%, applied level 0.78 dB off). At ss_1v08_m20c the window (50 ps, ck3p - ck3n only -0.06 V) is too short
and shallow for L3 to follow L2: decisions reach the gates late, the loop delay leaves its row and the loop barely
shapes noise.

## 5. A shut stage that steers: 16 um, 1.5 mA

At ss_1v08_m20c the 8 um shut stage on the sine swung shut_p - shut_n by only about +-0.2 V, so the tail switch
was never fully off or on, and at L3's opening some of the tail still flowed into ck3n. Hand runs with s4 24 um and
ck3 loads 3 um as in 4:
- shut stage on s1 (opposite edge) instead of the sine, 8 um: ss_1v08_m20c opens 16.2 to 17.2 ps after ck1 falls,
  97 ps, -0.20 V;
- shut stage on the sine, 16 um pair, 1.5 mA (m 30), same loads: tt_1v20_27c opens 10.2 to 10.6 ps (6 ps early),
  89 ps (0.29 T), -0.39 V; ss_1v08_m20c 12.6 to 13.5 ps (2 ps late), 74 ps (0.24 T), -0.19 V; ss_1v08_85c 13.6 to
  13.9 ps, 79 ps, -0.24 V. Shut levels 0.50 to 1.11 V at tt, 0.53 to 1.04 V at ss_1v08_m20c; the ck3 driver's
  tail sits at 0.12 to 0.29 V (0.12 V at ss_1v08_85c, near the edge of saturation); the shaper draws 8.7 mA at tt in
  the hand run against 7.3 mA as built.

The opening then tracks the corner the other way from before (early at tt, late at ss). The comparator bench's sine
mode reads the switching instant directly (`signoff sim signoff/core.toml comparator --samples 0 --out
/work/runs/ck3/cmp_C`, 45 s a corner), so the opening was set on it: switching instant after L1's edge in ps, loop
delay in T, decision in mV (row 1 at ss_1v08_m20c):

| cut | tt_1v20_27c | ss_1v08_m20c | ss_1v08_85c | ff_1v32_m20c | ff_1v32_85c |
|---|---|---|---|---|---|
| as built (cmp_base) | 209.9, 0.8081, 390.4 | 194.2, 0.7710, 316.1 | 207.3, 0.8106, 153.2 | 206.7, 0.7868, 474.9 | 207.3, 0.7828, 431.0 |
| 16 um shut stage (cmp_t9) | 206.4, 0.7968, 464.2 | 194.1, 0.7709, 370.6 | 205.1, 0.8034, 144.6 | 201.9, 0.7711, 544.8 | 200.5, 0.7606, 567.9 |
| + 20 um gate load and 20 um skew resistor on s4 (cmp_t10) | 208.7, 0.8044 | 185.0, 0.7412 | | | 206.0, 0.7785 |
| + 20 um load, 50 um skew (cmp_t11) | 215.9, 0.8277 | 195.0, 0.7737 | | | 210.5, 0.7934 |
| + 10 um load, 100 um skew (cmp_t12) | 212.9, 0.8180, 457.1 | 196.2, 0.7777, 356.7 | 209.8, 0.8188, 114.1 | 208.2, 0.7917, 540.5 | 206.9, 0.7817, 563.6 |

The last cut (copied as /work/runs/ck3/clock_shaper_t12.sch) switches within -0.4 to +3.0 ps of the cells as built
at every corner, with the loop delay 0.778 to 0.819 T and row 1 at 356.7 mV. Loop bench at -6 dBFS (runs
/work/runs/ck3/loop_t12_C; the -10 dBFS runs stopped, ff_1v32_m20c not run):

| figure | tt_1v20_27c | ss_1v08_m20c | ss_1v08_85c | ff_1v32_85c |
|---|---|---|---|---|
| switches_above_10pct | 5 (4) | 25 (26) | 116 * | 1 (1) |
| replica_db | 24.37 (21.1) | -1.78 (25.2) | no record: dout 60.6 ps from a dclk edge | 22.97 (21.9) |
| bin66, bin67 dBc | -21.92, -30.51 | +0.22, +2.94 |  | -20.45, -29.71 |
| pulse_fundamental_per_peak | 0.3642 | 0.3430 (0.349) | 0.2984 * | 0.3682 |
| pulse_history_pct | 5.40 | 8.95 | 13.60 * | 4.53 |
| switched_pct | 3.19 | 13.22 (10.7) | 51.77 * | 2.24 |
| applied_error_db | 0.78 (0.31) | 1.88 (1.26) |  | 0.42 |
| dout_margin_ps | 112.6 | 80.1 | 60.6 | 122.9 |
| power_mw | 19.05 (16.5) | 11.61 |  | 30.00 |

Figures in brackets are the cells as built (pending list, runs E and F). Those marked * at ss_1v08_85c are read
with loop_post's own functions from 150 ns to the end of the run, since the post stops where dout crosses too near
dclk. In the loop the gates' crossings spread over -52 to +33 ps (10th and 90th percentiles about their circular
mean) at ss_1v08_85c, -15 to +24 ps at ss_1v08_m20c and -4 to +6 ps at tt_1v20_27c (a run of the cells as built at
ss_1v08_m20c, /work/runs/loop_ssm20_base: -11 to +24 ps).

## 6. A wider window: the shut stage on s1

To see whether the ss corners fail for the window's length, the shut stage of 5 (16 um, 1.5 mA) took s1's opposite
edge instead of the sine (copied as /work/runs/ck3/clock_shaper_t13.sch): about 97 ps at ss_1v08_m20c in the 8 um
hand run of 5. Comparator bench (/work/runs/ck3/cmp_t13): switching 194.4 ps and 209.3 ps after L1's edge at
ss_1v08_m20c and tt_1v20_27c (194.2 and 209.9 as built), loop delay 0.772 and 0.8063 T, decision 384.3 and 445.4 mV.
Loop at -6 dBFS (/work/runs/ck3/loop_t13_C): tt_1v20_27c 9 late switchings, replica 24.96 dB, switched 5.05%,
applied level 0.59 dB off, pulse 0.3683, history 5.52%, dout margin 113.2 ps; ss_1v08_m20c no record (dout 27.2 ps
from a dclk edge), and read with loop_post's functions over the 256 periods from 150 ns: 37 late switchings,
switched 24.5%, pulse 0.3447, history 6.4%, crossings -15 to +31 ps about their mean. Over the same periods the 74 ps
cut of 5 reads 22 and 12.7%, and the run of the cells as built 26 and 10.8%. The longer window does not bring the
ss corner back: the window's length is not what breaks the loop there.

## Where it stands

Not kept: xschem/clock_shaper.sch stays as at commit d699c82. Only at tt_1v20_27c and ff_1v32_85c does the window
leave the loop working, and there the late switchings are 5 and 1 against 4 and 1; the replica reads 24.37 and
22.97 dB (21.1 and 21.9 before). At both ss corners the loop stops working with the new ck3 path, with a window of 74 ps or of
about 97 ps, for a reason not found yet (the comparator bench, with firm decisions, reads the switching instants as
built within 3 ps). The next steps: find what the loop at ss_1v08_m20c does differently from the comparator bench
with this cut (decisions that L2 has not resolved when L3 closes, L3's weak hold drive there, +0.35 V, and the
gates' levels over the pulse in hold), and a faster ck3 driver at the ss corners (its tail at 0.12 V at
ss_1v08_85c) before the window is shortened.
