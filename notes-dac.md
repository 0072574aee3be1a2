## DAC source and switch in the loop's conditions

The dac_source bench now loads and drives the pulse as the loop does: L3 as two cml_latch cells with vbn from the
preamplifier's swing loop, clocked by CML pairs from pulse sources through 50 ohm (ck3 40 ps ahead of ck1, swing
0.42 to 0.9 V per side by corner, high 50 mV below vdd), a 16-period decision pattern with runs and changes
(+ + + - + - - - + + - + + - - +) from the latch's levels through its load, dac_switch with its clock pins on ck1
and 20 fF on dout and dclk, the tank nodes on the off-core inductor with 2.1 pF of MIM each, and the macro's
estimated wires (tp, tn 30 fF, isrc 10 fF, dp, dn 20 fF, clocks 15 fF). dac_sin is 0.3 V through 50 ohm, with a
phase per corner that puts the minimum of the sink current at L3's switching instant (within 4 ps). The pulse is
read from the steering pair's channel currents, in windows from one nominal switching instant to the next, as in
the loop bench, over the last 16 whole windows (the pattern once) of a 40 ns run that starts from the operating
point with en high.

Run length. Started from the operating point, the bias is there at once, but the AC-coupled gates of dac_source
move with the running sine (the inverter's gate and the dump gate sit on 20 kohm feeds, a few ns each, and the
sine's rectified current shifts their nodes), so the figures drift for about 30 ns: at ss_1v08_m20c the
fundamental per peak read 0.3498 after 16 ns, 0.3522 after 32 ns, 0.3525 after 40 ns and 0.3527 after 48 ns,
history 7.6, 8.2, 8.2, 8.3%, switched current 4.9, 5.7, 5.9, 6.0%. A run that steps en from power-down at 1 ns
and records the 16 periods before 110 ns read 0.3529, 67.1 uA, 8.4% and 6.1% (the bias block itself needs about
40 ns to bring Ipk up there). The bench runs 40 ns, with the largest step at 4 ps (2 ps gave the same figures to
0.0001 at tt_1v20_27c): 1.3 to 1.8 CPU-minutes a corner instead of about 6. A record of 16 periods held only 15
whole windows, and with history the windows' peaks fall in two groups, so the median peak, and with it the
fundamental per peak, moved by 4% with the record's phase; the record is now the pattern's 16 windows exactly.

With the cell as it was, the bench read what the loop read: 0.345 to 0.352 fundamental per peak over the five
corners, 3.9 to 8.2% more fundamental after a change than after the same decision, and dclk not full swing at both
ss corners.

The weak pulse is the isrc node, not the sink. Over a period the pass device's current rises and falls 40 to 60 ps
before the current in the steering pair: isrc moves from 0.44 V on the top to 0.64 to 0.67 V at the minimum, and
its capacitance (the 10 fF wire, the steering sources, the pass drain, and the common node through the pass device
in triode) is charged from the tank through the steering device as the current falls and discharged into the pass
device as it rises. The steering device's gm falls with its current, so the feet lag most. The on gate also moves
20 to 30 mV when L3 changes between track and hold, and the steering device copies that motion onto isrc, drawing
C dV/dt from the tank: a dip in the middle of the top and spikes that set the peak. After a change the new on gate
is still rising for about 100 ps into the pulse (190 mV low at the instant, 17 mV low 77 ps later at
tt_1v20_27c), which moves isrc differently from a run of equal decisions: that is the history.

How much each costs, at tt_1v20_27c in this bench (hand runs of the bench's deck):
- an ideal flat-top raised cosine of 100 uA into isrc, in place of dac_source, with L3 as built: 0.370 (best
  phase), history 3.3%; with 4 um steering devices 0.368;
- the same ideal current with the steering gates driven cleanly (the decision source through the latch's load,
  no L3): 0.389, history 4.0%;
- dac_source as built with the isrc wire estimate at 0 instead of 10 fF: 0.369 instead of 0.351, history 3.6%
  instead of 5.6%, switched current 3.2% instead of 5.5%.
So no sink shape alone reaches 0.40 at the steering drains with the isrc node and L3's outputs as they are; the
isrc wire and L3's output motion are each worth about 0.02.

Tried in dac_source at tt_1v20_27c, none kept (figures against 0.351 and 0.354 of the cell as built, same phase):
a 10 fF MIM from the dump gate to isrc, to supply isrc's charge in phase (0.297: the sine injects through the
whole top); a 2 um pass device (0.339) and a 6 um one (0.324); the pass gate's top lowered by a divider with the
dump bias 0.6 V below vdd, to keep the pass device out of triode (0.323: the tail then sits at 0.1 to 0.24 V and
loses current); the clear PMOS's gate on the pass gate instead of the dump mirror (0.345); the pass device in two
fingers (0.353) and with a 0.4 um clear (0.348); the tail in ten fingers of one device (0.349). In dac_switch:
3 um steering devices (0.347), 2 um data converter pairs (0.354, history 4.5% instead of 4.8%). dac_sin at 0.35 V
instead of 0.3 V: 0.350, history 3.9%, switched current 2.0% instead of 3.6%.

Kept: the inverter's load from 1.2 to 1.4 kohm (rppd 2.4 um long) and the dump divider from 5.5 to 4.5 um square.
The pass gate then swings lower at the minimum and the dump gate further, so less current flows at the switching
instant and isrc starts each pulse from nearer the same level. With 40 ns runs at commit 676caed and this cell,
over tt_1v20_27c, ss_1v08_m20c, ss_1v08_85c, ff_1v32_m20c, ff_1v32_85c: fundamental per peak 0.3568, 0.3528,
0.3560, 0.3475, 0.3530 became 0.3561, 0.3509, 0.3540, 0.3455, 0.3528; history 5.2, 8.2, 7.4, 3.6, 3.7% became 4.1,
7.0, 6.3, 2.6, 2.6%; switched current 5.0, 6.0, 7.1, 2.7, 5.2% became 2.7, 4.3, 5.1, 1.0, 1.9%. A 1.6 um load went
the other way (0.352, history 6.5%, 10%), and 2.8 um went further (0.352, 3.5%, 2.0% at tt_1v20_27c).

dac_switch's clock converter: the mirror-loaded pair did not reach full swing at ss_1v08_m20c in the bench either
(the retiming flop never toggled). An AC-coupled self-biased inverter of 2 um and 1 um swung only 0.39 to 0.70 V
there, since at 1.08 V and -20 C an inverter at its trip point is barely on (Vtn about 0.5 V, |Vtp| about 0.56 V).
The converter is now a push-pull: ckn is coupled to both gates through 63 fF each, the PMOS gate is biased from a
diode carrying eight ib_sw units and the NMOS gate from the output through 20 kohm, so the output settles where
the NMOS carries the PMOS's current; it swings 0.17 to 1.03 V at ss_1v08_m20c. Its DC level is not the next
inverter's trip point, and with the old inverters (fanout three) sample was low for only 60 ps of the period, which
the replica chain did not pass. A second stage, AC-coupled and self-biased at its own trip point behind a header,
restores the duty cycle, and the clock inverters are now of fanout about one. An 8 fF MIM on ckp balances the gate
load that ckn sees through the coupling capacitors. In power-down the header is off, clock_b and clock_n are pulled
low and the PMOS bias goes to vdd.

The first clock chain took the name clock_mid for its coupled node, which the dclk gate already used for its PMOS
stack, and the clock stopped; the node is clock_coupled.

dout: the TSPC flop's output rises one stage later than it falls, 95 ps apart at ss_1v08_m20c and 55 ps at
ff_1v32_85c, and with 1 um devices driving the output gate directly flop_q sat at mid-rail for whole periods there.
The flop is now twice as wide, flop_q drives the output gate through two inverters, and dclk's replica is four
inverters of fanout about one, so dclk rises about half a period from the middle of dout's crossings at every
corner. With 6 um PMOS stacks the output gates did not pull dclk above 0.9 V into 20 fF at ss_1v08_m20c; they are
12 um. Data reaches the flop 61 ps before the sampling edge at ss_1v08_m20c and about 100 ps at ff_1v32_85c.

Kept as well: the pass and dump devices in two fingers of 2 um (less junction on isrc and on the common node):
at tt_1v20_27c 0.3603 instead of 0.3561, at ss_1v08_m20c 0.3601 instead of 0.3521, at ff_1v32_m20c 0.3504
instead of 0.3455, with a little less history. Four fingers read 0.3609 at tt_1v20_27c; the steering devices in
two fingers 0.3593; the tail as one device of ten fingers 0.3498, as five of two fingers 0.3581; a 0.6 um clear 0.3600. The common node's charge helps isrc down at the rising edge: 10 and 20 fF of MIM on it lowered history to 3.5 and 3.1% but raised the overshoot that sets the peak (0.3560, 0.3525).

Result (schematic, `signoff sim signoff/kresa.toml dac_source --corner C --out build/c5/C -j 1` at commit
ab4c0bf; tt_1v20_27c, ss_1v08_m20c, ss_1v08_85c, ff_1v32_m20c, ff_1v32_85c): fundamental per peak 0.3603,
0.3588, 0.3627, 0.3506, 0.3587 (row at least 0.40: missed); history 3.9, 6.6, 5.9, 2.4, 2.5% (row -1 to 1%:
missed); switched current at the nominal instant 2.5, 4.1, 4.9, 0.9, 1.8%, the sink's minimum within 2 ps of
the instant; Ipk 107.0, 65.8, 67.9, 131.2, 150.9 uA; dout margin 114.3, 97.5, 99.8, 127.8, 125.2 ps (row at
least 61: met), dclk full swing in every period and dout at a rail at every dclk rising edge; 75 to 101
CPU-seconds a run, two runs side by side with other work on the machine. Power-down of the whole macro at
ff_1v32_85c (`signoff sim signoff/kresa.toml powerdown --corner ff_1v32_85c --out build/pd3 -j 1`, same
commit): 5.68 uA, as before these changes (5.8 uA in run A).

Open: the pulse's fundamental and its history need the isrc node's capacitance cut (the 10 fF wire estimate
alone is worth about 0.02 of the fundamental and 2% of history) and L3's outputs held still while the pulse
flows, which are outside these two cells; within them, the changes above are what moved the figures.

## Second round: the isrc node

Where the figure goes (tt_1v20_27c, the bench's deck run by hand with the pass device's current saved, cells of
commit ab4c0bf): the mean tank pulse is not flat on the top. It dips from 106 to 86 uA in the middle and has two
peaks of 106 uA that set Ipk, because the on gate (L3's high output) falls 40 mV in 30 ps and rises again when L3
changes between hold and track, isrc follows it as the steering device's source, and the isrc capacitance takes
C dV/dt from the tank. On the top the pass device is in triode (isrc 0.44 V, common node 0.38 V), so the common
node's capacitance is on isrc then, and the sink current dips with it (105 to 88 uA). The same mean pulse with a
flat top at its mean level reads 0.392 instead of 0.360: the ripple costs about 0.03, the slow edges the rest. The
edges lag the sink by 40 to 70 ps because isrc swings 0.25 V (0.44 V on the top, 0.68 V at the minimum) and that
charge goes through the tank; the tail after the sink has stopped is the steering device charging isrc in weak
inversion.

What the blocks outside these two cells cost, hand runs at tt_1v20_27c (fundamental per peak, history, switched):
as built 0.3603, 3.86%, 2.45%; without the 10 fF isrc wire estimate 0.3771, 2.00%, 0.11% (0.3745, 0.3758, 0.3680,
0.3782 and 2.62, 2.19, 1.51, 1.55% at ss_1v08_m20c, ss_1v08_85c, ff_1v32_m20c, ff_1v32_85c); with the steering gates
driven cleanly (the decision source through the latch's load in place of L3, dac_sin 21 ps later) 0.3896, 3.56%,
2.74%, with a flat top; with both 0.3918, 1.62%, 0.13%. With both away the cell's own top is what is left: the
sink current falls from 117 to 88 uA across it, because the common node, on isrc through the pass device in triode,
rises 90 mV on the rising edge and falls 35 mV before the falling one; with that top flat the pulse would read 0.405.

A cascode under the steering pair has no headroom: the steering sources sit 0.44 V above ground on the top at
tt_1v20_27c and 0.32 V at ss_1v08_m20c, with the common node at 0.38 and 0.28 V; a cascode at 0.9 V put isrc at
0.28 V, the pass device deep in triode and the figure at 0.317. Its source would swing by its own Vgs as isrc does.
A standing 2 uA from isrc moved isrc's top level by 9 mV and added to the switched current (0.360). A larger clear
PMOS pulls isrc higher at the minimum and delays the rise (0.355); an NMOS clear on the dump gate cannot take the
foot's current, since the dump gate stays below the steering gate (0.352, switched 5.4%). A divider on the pass
gate keeps the pass device saturated on the top and halves the dip (20 to 12 uA), but the sink narrows and Ipk
falls (0.323 to 0.347 over the load, divider and phase tried). dac_sin later by 8.5 and 17 ps: 0.3616 and 0.3622,
history 3.39 and 3.13%, switched 2.44 and 3.07%. None kept; doc/attempts/dac_pulse_loop.md has each with its
figures.

Result of the second round (schematic, `signoff sim signoff/kresa.toml dac_source --corner C --out build/r2f/C -j 1`
at commit a0652fe, cells as at ab4c0bf; tt_1v20_27c, ss_1v08_m20c, ss_1v08_85c, ff_1v32_m20c, ff_1v32_85c):
fundamental per peak 0.3603, 0.3588, 0.3627, 0.3506, 0.3587 (row at least 0.40: missed); history 3.86, 6.56, 5.92,
2.42, 2.52% (row -1 to 1%: missed); switched current 2.45, 4.08, 4.94, 0.87, 1.77%; Ipk 107.0, 65.8, 67.9, 131.2,
150.9 uA; dout margin 114.3, 97.5, 99.8, 127.8, 125.2 ps (met); 74 to 94 CPU-seconds a run. What is missing is
mostly outside these two cells: L3's high output moving 40 mV on the top (about 0.03) and the 10 fF isrc wire
(about 0.017 and 1.5 to 4% of history); with both away the cell reads 0.392 at tt_1v20_27c, and its own top, which
droops with the common node, is what stands between that and 0.40.
