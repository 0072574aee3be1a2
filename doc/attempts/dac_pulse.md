# DAC pulse attempts

Figures: fundamental at fc per peak, peak (Ipk) and the current at the pulse minimum in % of the peak, at the tank side (current into the steering device's drain). dac_sin is 0.35 V through 50 ohm. The load is the dac_switch cell as it stood on 19 December. "Exploration" means hand-run ngspice decks outside the project, with ideal 20 uA and 10 uA bias currents; only the last schematic went through signoff.

## 1. First cut: degenerated sine-driven sink under a series limit

`signoff sim signoff/kresa.toml dac_source --corner tt_1v20_27c --out build/signoff/h6 -j 2`: 0.3148, 138.4 uA, 2.93%. The peak follows the sine drive, not Ipk.

## 2. Ideal pulse into the real isrc node (exploration)

An ideal flat-top raised cosine of 100 uA into isrc, with 1 fF and then 10 fF beside it, at tt: 0.400, 100 uA, 7.0%; and 0.381, 100 uA, 16.2%. As the sink current falls, the steering device goes into weak inversion and isrc keeps charging through it from the tank. A sink that only falls to zero therefore cannot reach 5% with this dac_switch. Something must recharge isrc from vdd near the minimum, and the isrc capacitance alone costs about 0.02 of the figure.

## 3. Pair with its tail at Ipk, sine on the dump gate only (exploration)

Tail from a 10x mirror of ib_ipk, pass device to isrc with its gate at DC, dump device to vdd with dac_sin on its gate. Best: 0.36, 73 to 78 uA, 14 to 17%. With a 40 um tail, 0.26 to 0.33 and 35 to 66 uA. The common node swings 0.2 to 0.3 V at fs, and its roughly 60 fF takes up to half the tail current. The dump device's overlap couples the gate sine into the common node, about 6 uA per fF at 0.3 V. The pair's transfer spans about 0.4 to 0.55 V of gate voltage, most of the sine, so the top is never flat.

## 4. As 3, plus an NMOS clear device on isrc (exploration, then signoff)

An 8 um NMOS from vdd to isrc with its own dac_sin coupling, biased 0.31 V below vdd. Signoff, all five corners: 0.31 to 0.34, 82 to 138 uA, 0.3 to 9%. The clear device turns on whenever its gate is a threshold above isrc, which happens during the top too, so the top droops. Its gate reached 1.29 V at tt. Dropped.

## 5. Antiphase drive: inverting amplifier on the pass gate, PMOS mirror clear (exploration)

The dump device's drain goes to a PMOS diode. A PMOS one fifth of its size mirrors the dump current into isrc, so isrc is recharged only while the dump device conducts. A common-source NMOS with an rppd load turns dac_sin over and drives the pass gate through 0.15 pF, so the pass and dump gates move in antiphase.
tt: 0.380, 110 uA, 0.03% (the sink current alone reads 0.400). A larger clear PMOS (2 um, 4 um) pulled isrc up to vdd and delayed the rise (0.35, 0.30). A cascode under the clear made it worse (0.34). A 2 um pass device gave 0.36 and a 6 um one 0.375. With the pass gate biased from ib_dac, the pass gate reached 1.25 V at ss_1v08_m20c.

## 6. As 5, with the gate biases hung from vdd

A copy of the reference leg sank 20 uA through an rppd string from vdd, so that the pass and dump gate biases followed the supply, as isrc does. Exploration, tt: 0.383. Signoff, 60 to 70 ns after en, all five corners: 0.360 to 0.383, Ipk 47 to 118 uA, minimum 0.01 to 0.4%. The pass gate rose 64 mV above vdd at ss_1v08_m20c. The bias block's ib_dac is 13 to 32 uA over the corners, so the string drop did not hold.

Signoff also differed from exploration because the reworked dac_switch takes dp and dn straight onto the steering gates, and the bench's old decision stage left dn only 0.1 V below dp. A quarter of the current went into tn. The bench now holds dp at vdd and dn at 0.55 vdd through latch-sized rppd loads. That is 0.49 to 0.59 V below vdd, the latch's own levels.

## 7. Pass gate DC-coupled to the inverter, dump bias from an ib_ipk string (the cell as it stands)

- The inverter's load goes to vdd and drives the pass gate directly, so the pass gate's top is vdd less the inverter's residual current. A is then a switch at the top and needs no bias of its own.
- The dump gate is biased by one tail unit (ib_ipk) through 75 um of rppd from vdd. ib_ipk follows rppd, so the drop stays near 0.3 V and the dump gate peaks at or below vdd.
- The tail is 10.5 units of 1 um by 0.3 um, mirrored from a plain diode; 10.5 units centre Ipk over the corners.
- The dump divider is 5.5 um square and the inverter load 2 um long (1.2 kohm).

Exploration with each corner's bias currents (ib_dac 13 to 31.6 uA, ib_ipk 7.27 to 12.4 uA): 0.391 to 0.400. A clear PMOS of 0.6 or 1 um, a 5 um dump device, a 3 um PMOS diode, a 6.5 um divider or a longer dump string each lowered ss_1v08_85c by 0.001 to 0.006. A 2.4 um load gave 0.3885 to 0.3899 at the ss corners.

At ss_1v08_m20c the figure still grows between 60 and 100 ns after en (0.3852 at 60 ns, 0.3897 at 100 ns), so the bench now records 100 to 110 ns after en, inside the 110 ns wake-up budget.

Signoff, `signoff sim signoff/kresa.toml dac_source --corner C --out build/signoff/h6_C -j 1`; Ipk is compared with 10 x ib_ipk as the bias block delivers it at that corner:

| corner | fundamental per peak | Ipk | 10 x ib_ipk | minimum | minimum after dac_sin rise |
|---|---|---|---|---|---|
| tt_1v20_27c | 0.3945 | 103.6 uA | 99.4 uA (+4%) | 0.67% | 119.4 ps |
| ss_1v08_m20c | 0.3912 | 65.6 uA | 72.7 uA (-10%) | 0.52% | 127.3 ps |
| ss_1v08_85c | 0.3913 | 69.6 uA | 74.4 uA (-6%) | 0.89% | 130.3 ps |
| ff_1v32_m20c | 0.3987 | 119.0 uA | 105.7 uA (+13%) | 0.34% | 112.6 ps |
| ff_1v32_85c | 0.4002 | 140.1 uA | 124.0 uA (+13%) | 0.94% | 112.6 ps |

Hand runs of the same decks gave these peaks between 60 and 70 ns:

| corner | vdd | dump gate | inverter gate | pass gate |
|---|---|---|---|---|
| tt_1v20_27c | 1.20 V | 0.996 V | 1.042 V | 1.208 V |
| ss_1v08_m20c | 1.08 V | 1.005 V | 1.055 V | 1.093 V |
| ss_1v08_85c | 1.08 V | 0.968 V | 1.071 V | 1.089 V |
| ff_1v32_m20c | 1.32 V | 1.109 V | 1.014 V | 1.327 V |
| ff_1v32_85c | 1.32 V | 1.033 V | 1.040 V | 1.319 V |

The dump and inverter gates are the AC-coupled ones. The pass gate is the inverter's drain; it sits on 1.2 kohm to vdd and overshoots vdd by 7 to 13 mV through the inverter's gate-drain capacitance.

Power-down, hand run at ff_1v32_85c with en held low and the sine running: 0.31 uA from vdd on average over 10 to 20 ns, and 6 nA into tp.

Margins are thin: 0.0012 at ss_1v08_m20c, and 9 mV between the inverter gate's peak and vdd at ss_1v08_85c. Mismatch was not run.
