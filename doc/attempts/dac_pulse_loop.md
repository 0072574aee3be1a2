# DAC pulse in the loop's conditions: the isrc node

All figures are schematic, from the dac_source bench (L3 on the steering pair, tank on the inductor, the macro's
wire estimates, 40 ns from the operating point, the last 16 windows), read by scripts/pulse.py: fundamental at fc
per peak (row at least 0.40), history (row -1 to 1%), switched current at the nominal instant (under 5%), Ipk.

"Hand run" means the deck that `signoff sim signoff/kresa.toml dac_source --corner C --out build/r2/base_tt -j 1`
wrote at commit 87f32a2 (the cells of commit ab4c0bf; at the other corners the decks that signoff wrote for
build/c5/C at commit ab4c0bf, the same bench), copied with its cells.spice, with the pass device's current
and the dump nodes added to `save` and `wrdata`, the one edit named in the attempt made to cells.spice or to the
deck, and run by `ngspice -b run.sp` in its folder beside the run's .spiceinit; then
`python3 scripts/pulse.py FOLDER`. The hand run of the unchanged deck reads what signoff reads (0.3603, 107.03 uA,
3.86%, 2.45% at tt_1v20_27c), so the hand runs compare one to one with it.

## 0. Where the loss is (tt_1v20_27c, hand run of the unchanged deck)

Mean pulse over the 16 windows, every 1/32 of a period from the switching instant (uA):

    tank     3   4   8  20  39  60  75  84  90  93  98 104 106  99  88  86  92  98 103 106 104  95  81  66  53  42  31  24  20  14   7   3   3
    sink    49  90 126 143 138 123 111 105 103 103 103 104 105 102  94  88  89  89  87  79  61  36  16   5   1   0   0   0   0   1   5  19  49
    isrc   683 659 615 559 509 473 454 445 440 437 436 438 442 444 439 433 430 430 430 433 440 455 476 499 523 546 570 595 623 651 673 684 682 (mV)
    common 276 282 299 325 350 368 376 379 379 380 381 383 386 390 390 387 382 376 368 355 336 312 291 280 280 286 293 298 299 296 289 280 276 (mV)
    on gate 1108 1123 1135 1145 1152 1157 1161 1164 1166 1168 1173 1184 1191 1183 1161 1152 1157 1166 1174 1181 1186 1190 1193 1196 1197 1198 1198 1205 1219 1226 1204 1155 1108 (mV)

The top is not flat: the tank current dips from 106 to 86 uA in the middle of the pulse and has two peaks of
106 uA that set Ipk. The on gate (the higher of dp, dn, L3's output) falls 40 mV in 30 ps there, when L3 changes
between hold and track, and rises again; isrc follows it as the steering device's source, and the isrc node's
capacitance takes C dV/dt from the tank. At the top the pass device is in triode (isrc 0.44 V, common 0.38 V), so
the common node's capacitance (tail drains, dump source) is on isrc too: the sink current dips with it (105 to 88 uA).
The same run's mean pulse with its top replaced by a flat top at the top's mean (98.5 uA) between the points where
it first and last reaches that level reads 0.392 (0.394 at phase -35, attempt 4): the top's ripple costs about 0.03
of the 0.04 that is missing, the edges the rest. The edges lag the sink by 40 to 70 ps: isrc swings 0.25 V, from
0.44 V on the top to 0.68 V at the minimum, and that charge goes through the tank.

## 1. isrc as a short node: a cascode in dac_switch under the steering pair

The steering sources on their own node, an 8 um cascode from that node to the isrc pin, its gate at 0.9 V from an
rppd divider switched by en; the wire from dac_source then carries the cascode's source. Hand run at
tt_1v20_27c: 0.3174, Ipk 96.6 uA, history 4.39%, switched 7.57%. There is no headroom: with the steering gate's top
at vdd the steering sources sit 0.44 V above ground at tt and 0.32 V at ss_1v08_m20c (run c5 of commit ab4c0bf),
the common node 0.38 V and 0.28 V; the cascode's source fell to 0.28 V at tt, the pass device went deeper into
triode, Ipk fell and the tank current rose slowly (8 uA at 1/16 of the period, 63 uA at 3/8). A cascode source also
swings by its own Vgs between Ipk and zero, as isrc does now, so the wire would still move 0.2 V; it only isolates
the on gate's motion. Moving the pass device beside the steering pair needs its gate (amp_out) in dac_switch, a new
port. Not kept.

## 2. Less swing: a standing current and the recharge of isrc

- A 2 uA standing current from isrc (0.2 um mirror of ib_sw in dac_switch), so that isrc does not float up at the
  minimum: hand run, tt_1v20_27c: 0.3599, 109.4 uA, history 4.12%, switched 2.85% (isrc 674 mV at the minimum
  instead of 683). The current flows into the tank in every window; it moves the top and the switched current the
  wrong way and the swing by 9 mV.
- The clear PMOS at 1.6 um instead of 0.8 um, to charge isrc from vdd as the sink falls: 0.3546, 103.6 uA, 3.15%,
  1.01%. isrc rises to 722 mV at the minimum, and the rise then waits for the larger charge.
- An NMOS clear from vdd with its gate on the dump gate, in place of the clear PMOS, so that isrc stops a threshold
  below the dump gate's top: 0.3515, 112.3 uA, 4.73%, 5.44%. isrc stops at 644 mV, where the steering device still
  conducts at the instant; the dump gate (0.98 V at most) is below the steering gate, so the clear cannot take the
  foot's current from the tank.
Not kept.

## 3. Sink shaping: the pass device saturated on the top

An rppd from amp_out to the amplifier's switched ground lowers the pass gate's top (the inverter's load and it a
divider), so that the pass device stays out of triode on the top, the common node leaves isrc and the sink loses its
overshoot. Hand runs at tt_1v20_27c:
- 6 kohm (10.3 um), top of amp_out 0.96 V: phase -35: 0.3468, 93.6 uA, 2.27%, 1.51%; phase -60: 0.3365; phase -5:
  0.3235. The sink alone now reads 0.353 (0.298 before, its overshoot gone), and the tank's dip is 12 uA instead of
  20, but the pulse is narrower (the pass gate's swing is smaller) and Ipk drops.
- 4 kohm (6.9 um), phase -35: 0.3229, 86.9 uA.
- The gain restored (load 3.0 um, divider 12.5 um) and the dump bias lowered with it (drop 108 um instead of 75):
  phase -35: 0.3388, 106.5 uA, 2.80%, 2.11%; phase -15: 0.3340.
With a flat top the last of these would read only 0.379 to 0.384: the edges lose what the top gains. Not kept.

## 4. dac_sin phase

Phase -35 instead of -25 degrees at tt_1v20_27c (the sink 8.5 ps later), hand run: 0.3616, 107.1 uA, history 3.39%,
switched 2.44%.
Phase -45: 0.3622, 107.4 uA, 3.13%, 3.07%. A later sink lowers history a little and raises the switched current;
it moves the sink's minimum away from the instant, which the trim's rule (minimum at the instant) sets. Not kept.

## 5. What the surroundings cost (scratch copies of the bench, tt_1v20_27c)

Hand runs of the bench's deck with the cells as built:
- the 10 fF isrc wire estimate removed: 0.3771, 108.9 uA, history 2.00%, switched 0.11% (flat-top estimate 0.407);
- the steering gates driven cleanly (L3 left out; the decision source through the latch's rppd load onto dp and dn,
  its edges moved 72 ps later so that the gates cross 171 ps after ck1 rises, as L3's do at 152 ps), phase -50: 0.3896,
  101.3 uA, 3.56%, 2.74%. The top is flat (101 uA from 1/3 to 2/3 of the period);
- both: 0.3918, 106.6 uA, 1.62%, 0.13%; with dac_sin at 0.35 V: 0.3905, 105.3 uA, 1.26%, 0.02%; with the dump drop
  85 um instead of 75: 0.3870, 110.0 uA, 2.06%, 0.47%.
So L3's motion on the top costs about 0.03 and the isrc wire about 0.017 and 1.9% of history. With both away the
cell reads 0.392; what it still lacks then is its own top: the sink current falls from 117 to 88 uA across the top
(the common node, on isrc through the pass device in triode, rises 90 mV on the rising edge and falls 35 mV before
the falling one, and the tail current is shared with its capacitance), and with that top flat the pulse would
read 0.405.

The isrc wire estimate removed at every corner (hand runs, cells as built, the bench's phases; tt_1v20_27c,
ss_1v08_m20c, ss_1v08_85c, ff_1v32_m20c, ff_1v32_85c): fundamental per peak 0.3771, 0.3745, 0.3758, 0.3680, 0.3782
(as built 0.3603, 0.3588, 0.3627, 0.3506, 0.3587); history 2.00, 2.62, 2.19, 1.51, 1.55% (as built 3.9, 6.6, 5.9,
2.4, 2.5%); switched 0.11, 0.09, 0.28, 0.02, 0.21%; Ipk 108.9, 69.1, 72.6, 129.9, 148.7 uA. With the wire at 4 fF
instead of 10 fF: tt_1v20_27c 0.3689, 108.6 uA, 2.67%, 0.71%; ss_1v08_m20c 0.3716, 67.1 uA, 4.02%, 1.07%.

## 6. Dump bias: the common node moving less between the states

The dump gate's bias raised by a shorter drop resistor (65 and 55 um instead of 75 um), so that the common node sits
nearer the same level with the dump device on as with the pass device on (it moved 276 to 390 mV, then 311 to 399
and 335 to 400 mV). Hand runs at tt_1v20_27c:
- in the scratch bench with clean gates and no isrc wire (section 5, phase -50): 65 um 0.3925, 103.7 uA, history
  1.25%, switched 0.04%; 55 um 0.3890, 101.1 uA, 0.92%, 0.02% (75 um: 0.3918, 1.62%, 0.13%);
- in the bench as it is (L3, the wire, phase -25): 65 um 0.3576, 104.8 uA, 3.28%, 1.71%; 55 um 0.3510, 102.7 uA,
  2.74%, 1.25% (75 um: 0.3603, 3.86%, 2.45%).
The higher dump bias narrows the pulse: history falls, and the fundamental with it in the bench as it is. Not kept.

## Result

None of the six reaches 0.40; the cells stay as at commit ab4c0bf. Best hand-run figure at tt_1v20_27c in the
bench as it is: 0.3622 (dac_sin 17 ps later), against 0.3603 as built. In the bench with L3's outputs held still and
no isrc wire estimate the cell reads 0.3918 (0.3925 with the dump drop at 65 um), and about 0.405 if its own top
were flat. The row stays at 0.40.
