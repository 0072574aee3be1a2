
## Comparator and DAC switch

The second latch kicked the first one toward the previous decision. When L2 opens, its outputs swing back through the gate-drain capacitance of its data pair into L1's outputs, and at ss_1v08_m20c L1 decided +2 mV after -20 mV as negative. Each data device in cml_latch now has a neutralising device of half its width (gate on the same input, drain and source on the opposite output), which cancels the differential part of that charge.

The first preamplifier pair was 20 um wide and loaded the 1.5 kohm tank-like source with about 100 fF including Miller, so the input settled to only 80% of a 22 mV step within one period. The pair is now 10 um wide and settles within about 100 ps.

At ss_1v08_m20c the latch stack (load, data pair, clock switch, tail) left about 0.2 V across the clock switch and the tail with clocks of vdd and vdd - 0.4 V, so the pairs ran at low current density and the cross pair reached a loop gain of only 1.3 to 1.6; the decision reached the switch gates 340 to 355 ps after L1's edge. Full-swing clocks, a swing loop and a longer preamplifier fixed it (below).

The given clock levels (high vdd, low vdd - 0.4 V) are enough for the latch: in hold, with the tail node at 0.18 V, the off clock device carries about 4 uA of the 0.48 mA tail at ss_1v08_m20c. No other clock common mode is needed.

A source follower into CMOS inverters cannot shift the CML decision at ss_1v08_m20c: Vtn is about 0.50 V and |Vtp| 0.56 V there, so a follower from a CML high at vdd reaches only about 0.55 V, no higher than an inverter's threshold at 1.08 V. A resistor-loaded pair into a PMOS stage or a skewed inverter switched near the top of its swing, late on the slow L3 ramp (200 to 300 ps). The mirror-loaded pair stays, with 12 um mirrors so that the pair keeps about 0.2 V of drain voltage, 8 um pairs and 0.4 mA tails: 79 ps from L3's crossing to the gates at tt_1v20_27c, 185 ps at ss_1v08_m20c. At ss_1v08_m20c the clock copy was then slower than the 154 ps half period, and dclk peaked at only 0.53 V; the level shifter has since left the loop (below).

The preamplifier's gain-bandwidth stays near 10 GHz at ss_1v08_m20c whatever the split between its stages, and a cross-coupled boost that raised the gain from 4 to 7 left the output still on the previous period's side at the sampling edge. Loads of 1.0 and 0.8 kohm on 8 um pairs, with a 6 um cascode, give a gain of 3.5 and the most at the edge: about 6 mV for 2 mV after -20 mV. A third resistor-loaded stage gained only 13 ps at ss_1v08_m20c for 0.5 mA and was left out.

With the bias cell in the bench, ib_cmp is 34 uA at ss_1v08_m20c, 52.5 uA at tt_1v20_27c and 81 uA at ff_1v32_85c. A latch's loop gain is about gm/Id times the drop of one load at balance; at ss_1v08_m20c that is 10 x 0.13 V, 1.3 to 1.4, and L1 regenerates with a time constant near 40 ps even with a 0.19 kohm load, 40 um cross pair and 48 mirror units. The latch cell is now half that size (24 units, 0.37 kohm), and L1 and L3 are two cells in parallel while L2, which drives only L3, is one: 6.6 mA instead of 7.7 mA at tt_1v20_27c for 5 to 20 ps more delay. With pulse clocks of 0.4 V the gates cross 385 ps after L1's edge at ss_1v08_m20c (decision -1141 mV), 326 ps at ss_1v08_85c, 246 ps at tt_1v20_27c and 217 ps at ff_1v32_m20c. A larger load to raise the gain at ss_1v08_m20c let the hold clock device conduct during track at tt_1v20_27c, and L1 then kept its previous decision; full-swing clocks and the swing loop replaced this (below).

The clock levels of vdd and vdd - 0.4 V are not enough at ff_1v32_85c. The latch's tail node sits at the preamplifier's output common mode less the data pair's Vgs, about 0.35 V, so the hold clock device (gate at 0.92 V, Vth about 0.3 V) stays on during track; the cross pair then holds L1's previous decision (-88 mV at the sampling edge) and every decision is wrong. With 0.6 V of clock swing the same comparator switches at 198 ps. The clocks are now full swing (below).

The clock shaper as drawn now gives ck1 of about 0.33 V differential peak, close to a sine, and the comparator does not resolve with it: at ss_1v08_m20c the bench reads -1094 mV and 503 ps.

Change from the plan: the steering pair takes L3's CML outputs dp, dn on its gates, as in the source design, and the level shifter is gone from the loop. It took 79 ps from L3's crossing to the gates at tt_1v20_27c and 185 ps at ss_1v08_m20c against 60 ps budgeted, more than the rest of the path after L1. The on device's gate is at vdd as with a full-swing drive, so isrc and the sink's headroom do not change; the off device sits 0.46 V lower at ss_1v08_m20c and 0.60 to 0.62 V at the fast corners (see below), which keeps it off. The CML-to-CMOS converters stay for dout and dclk only.

With full-swing pulse clocks the old comparator already crossed at 167 ps at tt_1v20_27c, but its CML swing followed the constant-gm current and the rppd load: 0.25 V a side at ss_1v08_m20c, where the decision read only 48 mV at 307 ps, and 0.67 V at ff_1v32_85c. The latch and preamplifier tails now take vbn from a swing loop in the preamp cell: an OTA drives vbn until a replica (eight latch loads over an eighth of a latch tail) drops as much as a divider sets, 0.36 vdd. The latch swing comes out 1.2 to 1.3 times the replica's: 0.46 V a side at ss_1v08_m20c, 0.52 V at tt_1v20_27c, 0.60 to 0.62 V at the fast corners. The divider and the OTA are off in power-down, with vbn pulled to vss, through a detector on the ib_cmp diode.

The first replica put the data device's gate at the swing reference instead of vdd, so it could not carry the replica current, and the loop drove vbn to vdd: every tail then ran in triode, 7 mA, and the preamplifier outputs sat at 0.18 V. The on data device of a latch has its gate near vdd, and so does the replica's now.

L1 began its regeneration from less than the preamplifier gave it: with a track time constant near 50 ps at ss_1v08_85c, half a period of track leaves an estimated 25 mV of the held 0.45 V decision on its outputs. A 1 um PMOS between qp and qn, on during track only (gate on ckn), erases most of it: in the same design L1 started from 8.7 mV instead of 5.8 mV at ss_1v08_85c. An NMOS there would have its gate only 0.2 V above the outputs at ss_1v08_m20c.

The preamplifier has four resistor-loaded stages of gain about 2.5 (8 um pairs, 0.6 mA, 0.84 kohm), whose gain the swing loop holds over the corners. Three stages with 1 kohm loads lowered the common mode into L1, which then started from 3 mV. With three stages of 0.84 kohm, 2 mV became 15 mV at L1's edge at ss_1v08_m20c, with four 23 mV (17 to 32 mV over the corners), still short of 40 mV. L1 and L3 are two latch cells each, L2 one: 5.8 mA for the comparator at tt_1v20_27c, 4.5 mA at ss_1v08_m20c and 7.7 mA at ff_1v32_85c.

With full-swing pulse clocks (0 to vdd through 50 ohm, 22 ps edges, ck3 40 ps ahead) the gates cross 155 ps after L1's edge at tt_1v20_27c, 163 ps at ss_1v08_m20c, 176 ps at ss_1v08_85c and 148 to 150 ps at the fast corners; at 307 ps the decision reads 405, 321, 265 and 484 to 497 mV. L1 kept its previous decision at none of the five corners. The crossing is L3's opening on ck3's falling edge (113 ps) plus about 50 ps, so it sits near 0.5 T rather than 0.55 to 0.7 T; a later ck3 would move it at every corner alike.

The dout converter's PMOS mirror turned fully off whenever the CML input switched the pair completely, and at ss_1v08_m20c dout crossed 290 ps after the gates and dclk, from the full-swing ck3, never fell below 0.32 V. Each mirror now keeps 20 uA through it, the pairs are 4 um for drain headroom and the first inverters smaller: at ss_1v08_m20c dout crosses mid-rail 412 to 437 ps after L1's edge and dclk 496 to 510 ps, both full swing; at ss_1v08_85c dclk rises only 32 to 43 ps after dout, less than the loop bench's 0.2 T window. The converters are slew-limited at their mirror nodes (about 25 fF from 0.28 mA at ss_1v08_85c), and dout starts later than dclk's ck3 because dp, dn cross slowly: doubling the output inverters moved neither, and doubling the data converter's tail gained 15 ps. This is not fixed. Since a near-metastable decision crosses as late as L3's closing, dout may always cross close to a dclk taken from that edge.

The swing loop first drew 2 mA in power-down at ff_1v32_85c. With the OTA's tail off, its inputs near vdd still joined the PMOS mirror through both input devices to vbn, which the pull-down then held at 0.3 V, enough for every tail to conduct. A PMOS header on the OTA opens with the running detector; the comparator now draws 4.1 uA and dac_switch 0.8 uA with en low at ff_1v32_85c (operating point), dout and dclk low.

A fifth preamplifier stage in place of L3's second cell raised the preamplifier's output at L1's edge from 23 to 31 mV at ss_1v08_m20c, but the single L3 cell lowered the decision at 307 ps from 321 to 296 mV; it was not kept.

The clock shaper as drawn at the time of the sign-off runs gave ck1 of about 0.18 V differential peak. With it the comparator does not resolve: at ss_1v08_m20c the fine offset search found no flip nominally and in the first mismatch sample, and the second read -365 mV with the gates crossing 446 ps after the edge; tt_1v20_27c read -431 mV at 471 ps. The comparator needs the full-swing clocks.

The bench script takes COMPARATOR_CLOCKS=pulse to put full-swing pulse clocks in place of the clock shaper, for design work; sign-off runs keep the shaper. Run by hand with the sign-off headers, it reads at ss_1v08_m20c 328 mV and 161 ps nominal (offset search, hysteresis 0.2 mV), and over mismatch seeds 1 to 40 the decision is 285 to 365 mV at 307 ps (mean 332 mV), the gates cross 160 to 164 ps after L1's edge, and the offset is -22.1 to 9.5 mV (standard deviation 6.9 mV); at tt_1v20_27c 412 mV and 153 ps. A run takes 65 to 90 s of CPU.

The bench took the input's crossing at zero volts, so in a sample whose offset exceeded the 2 mV step the input never crossed and the bench stopped (seed 27, offset -22 mV). The input's crossing is now taken about the offset that the search found; the preamplifier's output, which carries its own offset, may still not cross, and preamp_delay_ps is then left out.

## Bias, transconductor and tank

The first start-up circuit let the reference settle at a low-current state (n1 at 0.23 V, 5 uA from the supply): the start-up node was pulled up by a 0.15 um PMOS and pulled down by a wide NMOS on n1, and the two met half way with the injection device barely on. The start-up node is now precharged to vdd in power-down and held by a 40 fF MIM capacitor, the injection path has a series switch on en so that it draws nothing in power-down, and the pull-down on n1 is 2 um by 0.5 um.

With 1 um long mirrors the PMOS gate line carried about 1.3 pF and the reference needed about 100 ns to reach 1% of its final value after en. The mirrors are 0.5 um long now, and the reference settles in 19 to 36 ns over the corners.

The start-up pull-up with its gate on en_b drew 0.64 uA after start, 2.5% of the reference. Its gate is now on n1 and it is 40 um long, which leaves 0.03 to 0.3% of the reference.

A bias_ok detector that compared a mirrored current in an rppd resistor with an NMOS threshold tripped between 18% and 99% of the reference over the corners, because the constant-gm reference runs from 17 uA (ss, -20 C) to 40 uA (ff, 85 C). It was replaced by a copy of the reference's degenerated device, 2.8 times M1 over a copy of R1, against a unit PMOS mirror: it trips at 64 to 72% of each corner's own reference.

Gating a mirror through a transmission gate left 2.3 pF of tail mirror gates to be charged from 20 uA on each enable, over 50 ns. The transconductor and the tank tail now have a series switch under the enable and the mirror gates stay settled; their currents reach 1% of final 9 to 10 ns after en_gm and en_q.

The gate common mode first came from a 50 uA leg and took 56 ns to settle, because it charges both input coupling capacitors through the bias resistors. The leg is 100 uA and the coupling capacitors 0.5 pF; vcm now settles in 28 to 52 ns (slowest at ss, -20 C).

A base of 200 uA and 8 uA trim steps could not reach Q 50 at ss, -20 C while ff, 85 C needed a code near zero, since ib_q follows the reference's spread. The base is 300 uA and the step 10 uA; the trim lands at code 57 at ss, -20 C and code 7 at ff, 85 C.

The tank bench's signed Q first came out positive for an oscillating tank: the phase slope at the centre already changes sign with the net conductance, and the sign of the cosine was applied on top of it. Q now takes its magnitude from the phase slope and its sign from the cosine of the phase at the centre (known-answer case: a parallel RLC of Q -80).

## Clock shaper, DAC source and wake-up sequencer

The first DAC source put the series switch between isrc and the sine-driven device and mirrored the limit device from a plain diode, and its pulse at the tank read 0.29 fundamental per peak at tt_1v20_27c against 0.39. At 3.256 GHz the limit node cannot slew: its junction and gate-drain capacitance take the excess current that the limit device should refuse, so the peak follows the sine drive (70 to 167 uA over the corners) instead of Ipk. The sink's source is also bootstrapped through Cgs, since the 1.65 kohm degeneration is not small against 1/(wCgs), and the isrc node charge spreads the pulse's feet into the next period. Moving the switch to the bottom and bypassing the bias gates settled the bias but did not change the shape; a cascode limit on top gave 0.26 and a degenerated pair with its tail at Ipk 0.26 to 0.28. This is not fixed yet.

The clock shaper's input bias fed the sine gate through 10 kohm from a 0.5 pF coupling capacitor, a 5 ns time constant that left the input pair 0.2 V off balance 11 ns after en, so the first stage steered only part of its tail. The feed is now 5 kohm on 0.25 pF.

The first divide-by-eight did not toggle. From the all-high power-down state every latch turned on balanced, and with the divider clock swinging only about 0.27 V peak to peak and the clock pair in triode the cross pair did not regenerate; a 2 fF extra load on one output, and then a 5% heavier load resistor, left the outputs within 15 mV of each other. The buffer chain itself reached only 0.2 to 0.3 V of swing per side, because its stages were sized for 0.37 V at typical current and the constant-gm reference gives ib_clk 34 uA at ss_1v08_m20c against 52 uA at tt_1v20_27c. Now each buffer stage is sized for its ss current (input, second and third stage 1 mA into 600 ohm at typical, the ck1 and ck3 drivers 2 mA into 430 ohm), only the first divide-by-two is CML, and a TSPC pair divides by four from there; the divider starts at every corner, see below.

A gate line named bias that nothing drove (the diode node is ib_clk) made xschem stop with exit code 10 and the error "undriven node", so make netlist failed for every cell after it.

For the sequencer's co-simulation, d_cosim maps the first node of the XSPICE vector to the leftmost bit of the Verilog vector, so the wrapper declares ascending ranges ([0:2], [0:3]); with descending ranges clk and bias_ok were swapped and nothing left reset. adc_bridge and d_cosim each add 1 ns by default (rise_delay, fall_delay and delay), which made en low reach the outputs 2.1 ns late; both are set to 10 ps. ngspice lower-cases the sim_args path, and a vvp file that cannot be opened is only a warning, after which the model runs with no ports and every output stays low; the path must therefore be in lower case. In Icarus 13, $isunknown on a concatenation reported known outputs as unknown, so the testbench checks for X and Z with a reduction XOR instead.

Mismatch moves the trimmed Q a long way: over 40 samples at ff_1v32_m20c the ring-down reads 15.8 to 33.8 dB, that is Q about 39 to 85 around the trimmed 51 (tt gives 17.8 to 34.6 dB). The cross pair cancels about two thirds of the tank loss, so a few percent of error in its tail current (the 2.5 um by 0.5 um diode and the bias block's 4 um by 0.5 um PMOS feed the whole tail) moves the net conductance several times as much. A 1 um long diode of the same W/L was tried, but the different channel length cut the tail by about a third, and ss_1v08_m20c no longer reached Q 50 at code 63, so it was taken back. Larger mirrors at one channel length are the next step, at the cost of gate capacitance on ib_q.

With en low the clock shaper drew 138 uA at tt_1v20_27c, because both devices of the CML-to-CMOS pair were on and joined its PMOS mirror to the pull-down on its output. That converter is gone; the one that replaced it is an AC-coupled self-biased inverter behind a PMOS header that opens with run, and the whole cell draws under 0.3 uA in a transient with en low and the sine running (see below).

A sink that falls to zero cannot give a clean pulse minimum at the tank. An ideal flat-top raised cosine fed into isrc still read 7% of the peak at the minimum, and 16% with 10 fF more on isrc: as the current falls, the steering device goes into weak inversion and isrc keeps charging through it from the tank. The DAC source now keeps its tail at Ipk and steers it, between a pass device into isrc and a dump device into a PMOS diode to vdd. A PMOS one fifth the diode's size mirrors the dump current into isrc, so isrc is recharged from vdd only around the minimum. The minimum reads 0.3 to 0.9% of the peak over the corners. An NMOS clear device with its own sine coupling was tried first, but it also conducted during the top of the pulse, and its gate rose above vdd.

With the sine on the dump gate only and the pass gate at DC, the pair lost up to half the tail current while its common node moved. With a 40 um tail, the common node carried about 60 fF and swung 0.2 to 0.3 V every period, and the dump device's overlap coupled the gate sine into it, about 6 uA per fF at 0.3 V. The pair's transfer also spanned most of the sine, so the top was never flat (0.26 to 0.36). A common-source inverter now drives the pass gate in antiphase, DC-coupled, so the pass gate tops out near vdd and the pass device is a switch during the top. The tail is a small mirror of 10.5 units of 1 um by 0.3 um, so the common node carries little.

Biasing the AC-coupled gates from the ib_dac diode, or from a string fed by ib_dac, did not keep their peaks below vdd. The bias block's ib_dac runs from 13 uA at ss_1v08_m20c to 32 uA at ff_1v32_85c, and the diode's voltage follows the threshold, not isrc. The dump gate now hangs 0.3 V below vdd on an rppd string carrying one ib_ipk unit. ib_ipk follows rppd, so the product holds, and the dump gate peaks 0.07 to 0.21 V below vdd.

The dac_source bench's old decision stage left dn only 0.1 V below dp. That was enough for the old level shifter. The new dac_switch takes dp and dn straight onto its steering gates, and a quarter of the current then went into tn. The bench now holds dn at 0.55 vdd through latch-sized rppd loads, the latch's levels.

At ss_1v08_m20c the fundamental per peak still grew from 0.385 to 0.390 between 60 and 100 ns after en, because the bias block settles slowly there. The bench records 100 to 110 ns after en, inside the wake-up budget.

Result: 0.391 to 0.400 fundamental per peak, and Ipk within -10% to +13% of 10 x ib_ipk. At ss_1v08_m20c the 2 um steering device needs about 0.75 V of gate-source voltage, and that headroom is why Ipk is low there.

A full-swing CMOS chain for ck1 and ck3 was tried first and dropped. In this kit a fanout-of-three inverter takes 50 ps at tt_1v20_27c, 81 ps at ss_1v08_m20c and 40 ps at ff_1v32_85c, so four stages spread ck1's delay by far more than 30 ps, and a self-biased inverter fed from ck3 reached only 0.6 V of swing at 3.256 GHz at ss_1v08_m20c. The clock path stays CML, whose stage delay is the load resistor times the node capacitance and moves only with the passives.

The 2 um by 0.3 um tail units give only 80% of the mirrored current at the 0.2 V that is left across them at ss_1v08_m20c, so the drivers first swung 0.34 V there. Units of 8 um by 0.6 um put 5 pF on ib_clk, which the bias block then charged for more than 45 ns. The units stay small and the drivers got 40 of them and wider pairs (24 um); with the comparator's latches and the dac_switch clock converter on ck1 as load, ck1 and ck3 swing 0.42 to 0.45 V at ss_1v08_m20c and 0.71 V at tt_1v20_27c, with their high level 30 to 70 mV below vdd.

The sine drives one gate of the input pair, so the tail node follows half the sine and its capacitance takes a common-mode current at the clock frequency. Each following stage turned that common mode into about 2% of duty error, 56.5% at ck1 at ss_1v08_m20c; with a differential drive every stage read 50.0%. A 63 fF MIM from the sine gate to the input pair's tail now supplies that charge, and the duty reads 48.8 to 49.8% over the corners.

In power-down the CML tails drew 2.5 uA at ff_1v32_85c with their gates at vss: a 2 um by 0.3 um NMOS leaks 15 nA at 0.7 V, more than a 0.13 um device, and the cell has 162 units. All tail sources now meet at one 200 um footer that opens with en; the cell draws 0.3 uA at ff_1v32_85c with the sine running.

Just after en falls the tail nodes charge up through the pairs in weak inversion, and the supply current decays like 1/t: 24 uA averaged over the first 10 ns at tt_1v20_27c, 1 uA over the next 10 ns. The bench therefore averages the power-down current over 30 periods before the first en, from a settled operating point.

A CML latch with a tail device did not toggle at ss_1v08_m20c: at 1.08 V the load, data pair, clock pair and tail left 0.15 to 0.2 V across the tail. The divide-by-two latches now have no tail; their clock pairs sink into the footer node, and their clocks are ck3 AC-coupled onto clock_bias, the gate voltage of a diode of a third of a clock device in the input bias replica. A plain NMOS switch between clock_bias and the latch clock bias passed 0.65 V with 0.43 V of drive at ss_1v08_m20c and the latches stopped again; it is a transmission gate now.

The first edge of clk_seq comes 0.5 to 1.3 ns after en, because the first edge of the divided clock toggles all three stages out of reset; the sequencer is still in reset then. The divider then waits for ib_clk: the third rising edge comes 23 ns after en at tt_1v20_27c but 51 ns after en at ss_1v08_m20c, where the bias block settles last. This misses the 30 ns that the plan gives bias and clock at the slow corner and is not fixed yet.

## Integration

The whole-macro power-down run at ff_1v32_85c first read 213 uA, of which 209 uA flowed into the clock shaper's CML-to-CMOS converter with en low; the clock shaper's rework (above) closed that path.

In the first run of all the benches, 12 of the comparator bench's 40 mismatch samples at ss_1v08_m20c stopped with "Transient op failed" at the operating point after the third reset, once gmin and source stepping had failed. A shunt of 1 Tohm on every node (`.options rshunt=1e12`, 1 pA per volt) let the failing sample (sample 4) converge in a rerun of its deck. In the clean-clone run that followed, 2 of the 40 samples (25 and 34) still stopped at an operating point, the first one at the very first operating point, and raising itl1, gminsteps and srcsteps did not help them; this is not fixed.

In the same run, dout crossed mid-rail within 0.2 T of a dclk rising edge in four of the six loop runs (0.9 to 24.5 ps). dout's converter sees L3's CML swing, and near-metastable decisions resolve late, so dout's transition wandered into dclk's edge. dout is now retimed by a true single-phase flip-flop on the clock converter's output. With dclk taken as that clock inverted, the flop's clock-to-output delay (about 195 ps at tt_1v20_27c through 1 um devices and the output gate) put dout within 10 ps of dclk's rising edge again, so dclk now takes the clock through four small inverters that copy the flop's delay; in a trial deck of the dac_switch alone dout then changed 125 to 143 ps from dclk's rising edge at tt_1v20_27c and ff_1v32_85c. Both outputs go through matched NOR gates that hold them low in power-down.

At ss_1v08_m20c the clock converter of dac_switch (a pair with a PMOS mirror load on ib_sw, about 14 uA there) does not reach full swing at 3.256 GHz: in the loop run dclk stayed between 0.69 and 1.17 V, crossing mid-rail only twice, while dout, whose data changes less often, still toggled. At ss_1v08_85c the same converter's slow edge left dout crossing 5.6 ps from a dclk rising edge. This is not fixed; the clock's converter needs more current or an AC-coupled, self-biased inverter, which suits a clock with a fixed duty cycle.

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

### The isrc node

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

## Tank: Q over mismatch and the Q target

Figures are schematic runs; each names its corner, command and commit.

### Where the Q spread comes from

Over 40 mismatch samples at tt_1v20_27c, with the first cut's tail and the committed trim (code 23), the tank read Q 39.5
to 74.8 (mean 51.1), 2 samples under 40; the spread of 1/Q was 2.91e-3 (one sigma), that is 15% of 1/Q.
Command: `signoff sim signoff/kresa.toml tank --corner tt_1v20_27c` at commit 07fff9d with the tank_q_mismatch row
added. The trim step (one code, 10 uA of about 520 uA, 1.9%) moves 1/Q by 0.84e-3, so the net conductance moves
4.4e-2 (in 1/Q units) per unit of relative tail current: a 1% error in the tail current moves Q by about 2%, and the
1/Q spread above stands for a tail current error of about 6.6% (one sigma).

Mismatch turned off by group (mm_ok=0 on every other device, samples 11 to 17 and three more, scratch decks made
from the signoff sample decks) gave these one-sigma spreads of 1/Q, in 1e-3: the tank's 2.5 um by 0.5 um diode 1.36,
the bias reference's core (MP1, MP2, MM1, MM2, R1) 1.46, the tail's other mirrors, switches and the enable device
0.45, the bias block's MPq 0.42; the cross pair, varactors, transconductor, preamplifier and DAC hardly moved Q
(under 0.1). The drawing of agauss changes with the devices left on, so each group is an independent sample of 7 to
10; the sum, 2.1e-3, falls short of the 2.9e-3 measured with everything on. The diode and the reference share the
spread about equally, so the tail sets only half of it.

### Tail mirror

The first cut's mirrors were 0.5 um long, the diode 2.5 um by 0.5 um as one finger, the base and trim devices 1.25 um
fingers. The diode's Vt mismatch (3.5 mV one sigma for 1.25 um2) at gm/Id of about 11/V gave about 4% of tail current.
The mirrors are now 1 um long at half the W/L (diode 2.5 um by 1 um in two 1.25 um fingers; base 37.5 um; trim bits
1.25 um by 2^b), so every matched device is drawn of the same 1.25 um by 1 um finger: twice the gate area and
stronger inversion (lower gm/Id) give a smaller current error; the gate capacitance on ib_q doubles.
For the layout: the diode's two fingers at the centre of the base's 30, common centroid, dummies at the row ends;
the trim bits interdigitated with the base in the same row. Mdiode stays one instance (the loop bench reads ib_q as
its drain current); each matched device is its own instance, none is copied with m.

In the first cut the mirrors sit in triode with tb at 0 V while en_q is low; when the series switch closes they
leave triode and their channel charge kicks the gate line (+37 to +51 mV), which the diode then recovers. The tail
is now steered: while en_q is low, a switch (Mdump, as large as Menable) takes the mirror current to vdd, so tb and
the mirrors stay in saturation and the gate line moves 4 to 6 mV when en_q rises; the inverter for en_q_b is inside
the tank. While en is high and en_q low (about 40 ns of each wake-up) the dumped tail draws its 0.3 to 0.9 mA from
vdd; in power-down ib_q is off and so is the tail. A first try at 1 um with the full W/L (four times the gate area
on ib_q), already steered, settled 12.3 ns after en_q at tt_1v20_27c but 21.8 ns at ss_1v08_m20c: ib_q had not
settled from en when en_q rose 60 ns later (the tail was still 7.6% low). Half the W/L (twice the area) keeps it
near the first cut's figure.

Q current after en_q, scratch deck build/scratch/wake.py (not committed; the tank bench's circuit with en at 20 ns
and en_q at 80 ns through 1 k, corner libraries, committed trim codes), cross pair's current averaged over each
period, time from en_q to the end of the last period more than 1% off its final value:

| corner | first cut (07fff9d) | now (af2a3ae) | tail now |
|---|---|---|---|
| tt_1v20_27c | 9.2 ns, gate +43.5 mV | 5.2 ns, gate -4.8 mV | 555 uA at code 23 |
| ss_1v08_m20c | 10.8 ns, +49.2 mV | 11.1 ns, -5.7 mV | 540 uA at code 56 |
| ss_1v08_85c | 10.4 ns, +50.8 mV | 9.5 ns, -5.1 mV | 633 uA at code 39 |
| ff_1v32_m20c | 8.0 ns, +37.1 mV | 2.8 ns, -4.1 mV | 502 uA at code 11 |
| ff_1v32_85c | 8.0 ns, +39.9 mV | 1.5 ns, -4.1 mV | 599 uA at code 6 |

The 1 um mirrors also copy the design ratio (15 plus half a unit a code) better: at ss_1v08_m20c and code 56 the
first cut gave 455 uA for 43 times 13.6 uA (585 uA), now 540 uA; at tt_1v20_27c and code 23, 522 uA (24.8 times
ib_q) then, 555 uA (26.4) now. The committed trim (made on the first cut) therefore reads a higher Q now, 47.5 to
84.2 over the five corners, until the trim is rerun.

### Q over mismatch now

Over 40 samples at tt_1v20_27c with the tail above, trimmed to Q 44 (code 17, vtune 0.372 V, given as a trial trim
with `--at q_set=17 --at vtune_set=0.372`): Q 35.8 to 54.6, mean 43.0, 11 samples under 40; one sigma of 1/Q
2.33e-3. Command: `signoff sim signoff/kresa.toml tank --corner tt_1v20_27c --at q_set=17 --at vtune_set=0.372`,
tank as committed in af2a3ae. With the committed trim (code 23, which now reads Q 57.4 nominal): Q 43.6 to 79.5,
all 40 met, one sigma of 1/Q 2.51e-3 against 2.91e-3 in the first cut at the same code (14% less). Command:
`signoff sim signoff/kresa.toml tank --corner tt_1v20_27c`, commit f88d580. So the new row tank_q_mismatch (40 to
120, 40 samples at tt_1v20_27c) is met with the first cut's trim code but is missed once the trim aims at 44: a one-sigma
spread of about 10% of 1/Q leaves no room for 2.2 sigma between 44 and 40. The rest of the spread is the
bias reference's own mismatch (its 2 um by 0.5 um MM1 against MM2 and R1 set ib_q for every block), which the tank
cannot take out; the bias block's MPq is held at 0.8 times MP2's W at the same length, so its area is fixed by the
ratio, and its share (0.42e-3) is small. At a Q 50 target the same spread would give about 42 to 68 (estimate, not run).

Ring-down at ff_1v32_m20c over 40 samples with that corner's Q 44 trim (code 8, vtune 0.398 V): 23.3 to 37.4 dB,
all met (first cut at its Q 51 trim: 16.2 to 34.3 dB). Command: `signoff sim signoff/kresa.toml ringdown --corner
ff_1v32_m20c --at q_set=8 --at vtune_set=0.398`, commit af2a3ae, 44 minutes of one core.

### Trim at Q 44

scripts/trim.py takes the target from the run's q_target (`signoff sim signoff/kresa.toml trim --corner C --at
q_target=50`; only 44 and 50 are accepted; default 44); scripts/trim_tank.py standalone takes `--q-target`. The
code is chosen as the one nearest the target whose neighbours also lie in 40 to 120, where they are known. Trim
bench at each corner (`signoff sim signoff/kresa.toml trim --corner C --out build/trim44_C -j 1`, commit af2a3ae;
the typical corner ran on the same tank and search just before the commit), trim/trim.spice not rewritten:

| corner | vtune | code | f0 | Q | Q at code -1, +1 | dac_phase | Gm | Ipk | switched |
|---|---|---|---|---|---|---|---|---|---|
| tt_1v20_27c | 0.372 V | 17 | 2442.4 MHz | 43.67 | 42.0, 45.5 | 195.69 | 1.168 mS | 107.4 uA | 3.03% |
| ss_1v08_m20c | 0.296 V | 37 | 2441.8 MHz | 43.68 | 42.5, 44.9 | 201.85 | 1.013 mS | 66.0 uA | 0.96% |
| ss_1v08_85c | 0.380 V | 28 | 2441.6 MHz | 43.39 | 42.1, 44.8 | 195.50 | 1.059 mS | 65.0 uA | 2.67% |
| ff_1v32_m20c | 0.398 V | 8 | 2441.5 MHz | 44.58 | 42.3, 47.0 | 197.10 | 1.294 mS | 130.8 uA | 3.35% |
| ff_1v32_85c | 0.455 V | 5 | 2442.1 MHz | 44.78 | 42.3, 47.5 | 195.37 | 1.332 mS | 142.0 uA | 4.09% |

Each corner's trim took 9 to 11 minutes of one core (about 20 tank AC runs and two phase transients).

### Other figures

- Tank rows with the committed trim, all five corners (`signoff sim signoff/kresa.toml tank --corner <all five>
  --samples 0`, tank of af2a3ae): f0 2441.2 to 2442.0 MHz, Q 57.4 (tt_1v20_27c), 84.2 (ss_1v08_m20c), 64.1
  (ss_1v08_85c), 52.8 (ff_1v32_m20c), 47.5 (ff_1v32_85c); all met.
- Power-down at ff_1v32_85c (`signoff sim signoff/kresa.toml powerdown --corner ff_1v32_85c`, tank of af2a3ae):
  6.41 uA (run D read 5.9 uA); met. The dump switch sits on with en low, but ib_q is off, so the tail carries
  nothing.

## Loop bench

The loop ran at reltol 1e-4 with 2 ps steps and took 24 to 25 CPU-minutes a run with every core busy. Three runs
of the same deck at tt_1v20_27c, -6 dBFS (commit 2c160e2's circuit, hand runs of the deck that signoff wrote,
`python3 scripts/loop_post.py` on each) compare the step control: reltol 1e-4 and 2 ps read replica 22.26 dB,
pulse 0.3659, history 4.44%, ready 86.25 ns, power 17.636 mW, applied -6.31 dBFS; 5 ps steps alone 22.91 dB,
0.3662, 4.26%, 86.25 ns, 17.625 mW, -6.30 dBFS in 20 CPU-minutes; reltol 1e-3 with 5 ps steps 21.75 dB, 0.3663,
4.06%, 86.26 ns, 17.628 mW, -6.29 dBFS in 12.2 CPU-minutes. reltol 1e-3 with 2 ps steps was no faster than the
first. The loop bench now runs at reltol 1e-3 with 5 ps steps. The replica figure moves by up to 0.6 dB between
runs that differ only numerically, because the bitstreams part after a few hundred decisions; one record's replica
carries that much scatter, while power, wake-up, level and pulse agree within 1%.

The transistor loop's replica at tt_1v20_27c (22.3 dB) stood 7 dB under the behavioural loop with the plan's
pulse. The behavioural loop with the pulse measured in the same run (0.366 fundamental per peak, read from the
sink current over the record and written to pulse_shape.txt) at Q 49 reads 22.1 dB mean at 0.81 T and 22.4 dB at
0.87 T (`python3 scripts/ideal_loop.py --q 49.2 --delay 0.81 0.87 --kind pulse_shape.txt`, 48 records): the whole
gap is the pulse, and no other block adds distortion that the loop shows.

The DAC peak was the median of the periods' peaks. With history the peaks fall in two groups, and the median
jumps between them with the record's start; it is now the mean of the middle half of the peaks.

A reversed DAC polarity was caught only by the loop's replica guard, which takes a whole loop run a corner. The
polarity bench holds the comparator input 10 mV apart through the tank-like source, one sign and then the other,
and reads which tank node the sink current comes from, in 12 ns from the operating point (65 CPU-seconds at
tt_1v20_27c): 0.997 of the current comes from the higher node.

## Comparator, L3's clock and the comparator bench

Figures are schematic, from `signoff sim signoff/core.toml comparator --corner CORNER --samples 0` at commit 2d12e34
unless a line names another command or commit.

### Comparator bench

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

### Preamplifier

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

### Loop delay and L3's clock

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

### Late decisions

L3 opens 10 to 19 ps after ck1's falling edge, that is after L2 has begun to hold, so a firm decision (the sine)
switches the gates at one instant per corner: 207 to 210 ps after L1's edge, 195 ps at ss_1v08_m20c. A 2 mV decision after the opposite period crosses later where L2 has not resolved when L3 opens, and
L3 passes its late regeneration on: within 1.3 ps at tt_1v20_27c and the ff corners, 19 ps later at
ss_1v08_m20c and 34 ps at ss_1v08_85c (switching_ps against switching_sine_ps, commit 2d12e34), up to 247 ps after L1's
edge in mismatch sample 12 at ss_1v08_m20c. A near-metastable decision can move the gates as late as L3's
closing, half a period after it opens; a shorter transparency needs a narrower L3 clock.

At ss_1v08_85c the later L3 leaves the 2 mV decision at 307 ps at only 158 mV (row 1 is held at
ss_1v08_m20c, where the 40 samples read 262 to 353 mV).

### Result (schematic, commit 2d12e34)

`signoff sim signoff/core.toml comparator -j 2`: comparator_decision 261.7 to 353.2 mV over 40 samples at
ss_1v08_m20c (sample 12 lowest; limit 250), loop_delay 0.773 (ss_1v08_m20c), 0.786 (ff_1v32_85c), 0.788 (ff_1v32_m20c), 0.808
(tt_1v20_27c) and 0.814 T (ss_1v08_85c), 44.7 s of CPU a sample (29.8 CPU-minutes for the 40), measured with the machine's other jobs running.

## Q target

The trim aimed at Q 44, where the behavioural loop reads row 3 1 to 2 dB higher than at 50. The whole loop was
run at both targets once the comparator, DAC and tank had been merged (trim at every corner at both targets,
commit 3839367): at Q 44, 21.41 dB at ff_1v32_85c and 21.69 dB at ff_1v32_m20c; at Q 50, 21.71 dB at tt_1v20_27c.
With the pulse near 0.37 the two targets do not differ by more than a record's scatter, and at Q 44 mismatch
leaves 11 of 40 samples at tt_1v20_27c under 40 (35.8 to 54.6). The trim now aims at Q 50; `signoff sim
signoff/kresa.toml trim --at q_target=44` still trims to 44.

## dout's retiming after the comparator's change

With L3 opening after ck1's falling edge, the gates switch 195 to 250 ps after L1's edge, 40 to 50 ps later
than before, and the decision reached dac_switch's retiming flop as the flop sampled on the next rising edge of
ck1: in the loop at Q 44 (commit 3839367, run build/loop44) dout crossed 19 ps from a dclk rising edge at
tt_1v20_27c and 1.3 to 1.5 ps at the ss corners, so the record could not be read. The core now crosses ck1 into
dac_switch's clock pins, and the flop samples half a period later. Run build/loopE (same cells, Q 44 trim): dout
changes 112 to 127 ps from dclk's rising edges at tt_1v20_27c and the ff corners. At the ss corners dout's
crossings still spread over 180 ps after dclk's edge (57 to 237 ps at ss_1v08_m20c, 95 to 260 ps at
ss_1v08_85c), against a window of 184 ps between 0.2 T either side: the TSPC flop's output rises one stage later
than it falls (95 ps apart at ss_1v08_m20c), and near-metastable decisions, which L3 passes on while it is
transparent, arrive late at the flop. This is not fixed; a flop with equal rise and fall delay, and an L3 that
is transparent only briefly, are the next steps.

## Transconductor tail at ss_1v08_m20c

The wake-up figure was void at ss_1v08_m20c because the transconductor's tail settled at 245 uA, 10% under
16 times the 17.1 uA reference that its mirror receives (run of the loop bench at that corner, commit 46a984d).
An operating-point deck of bias, gm and the inductor read a mirror ratio of 14.36 there, 15.36 at tt_1v20_27c
and 15.98 at ff_1v32_85c. The tail device sits at 0.23 V of drain voltage under the input stack while the diode
sat at its own gate voltage, 0.45 V. A copy of the tail device with its drain held at 0.45 V read 15.99, so the
loss is the drain voltage alone; 63 mV more common-mode voltage or 2 um devices gained only 2.5%. The diode now
sits under a one-sixteenth replica of the stack (an eighth of one input device on vcm, eight times the
degeneration, a switch at vdd), so its drain follows the tail's: the ratio reads 16.33 to 16.81 at the five
corners, and the loop bench at ss_1v08_m20c gives a wake-up of 119.9 ns with the transconductor settled at
67.9 ns (schematic, run /work/runs/loop_ssm20_gmref at the old trim).

## dac_switch layout

layout/dac_switch.tcl draws the cell in one tier (94.6 x 20.9 um): the vss rail, the NMOS row, a channel of 15
Metal3 tracks with one net a track, three rppd bars, the PMOS row and the vdd rail. The four MIM capacitors
sit on Metal5/TopMetal1 over the clock converter at the west end; dp and dn run on Metal5 over the NMOS row;
the steering pair is the last device at the east end, in its own substrate ring, with tp, isrc and tn going
straight east. XM7/XM8 stand mirrored in the substrate ring of the tail XM9, with a tap column between XM9
and XM7 so that each of the pair is 1.4 um from a tap on both sides (XM29/XM30 likewise in theirs); XM5/XM6
are one interdigitated row (drains A B B A A B) in an n-well ring above them. The clock converter, whose
gates are AC-coupled, has a substrate ring and an n-well ring of its own. `make layout` builds it and
adds the rppd's EXTBlock (scripts/gds_rppd.py, which also draws pSD). signoff/core.toml, drc, lvs and pex: DRC clean, LVS
matched, 1975.8 um2, 324.0 fF of wiring. Per net: dp 8.3 fF, dn 8.3 fF, tp 2.15 fF, tn 2.20 fF, isrc 3.3 fF.
The bias lines ib_sw and clock_bias have no clocked track beside them: clock_b beside clock_bias had coupled
5.0 fF into it (now 0.6 fF), ckn beside ib_sw 2.1 fF, sample 2.9 fF.
ckn's island sits under XC1's west edge (ckn 5.2 fF of wiring, its TopMetal1 plate over two bottom plates
included, against ckp's 1.9 fF; XC4 balances the gates behind XC1 and XC2, not this 3.3 fF).

Failures met:
- rppd not seen by LVS: Magic writes no EXTBlock (111/0). The first fix grew the resistor's GatPoly, but
  Magic writes a resistor's body as PolyRes (128/0) only, so EXTBlock covered the heads and LVS found
  0.43 um fragments instead of three resistors. EXTBlock is now the heads and the body grown by 0.18 um, in
  the resistor's own cell (a top-cell shape does not reach it through the hierarchy).
- Via4 on a MIM bottom plate (MIM.i: Via4 at least 0.81 um from the MIM): each plate leaves through a
  Metal5 tab below it, with its Via4 and Metal4 column outside that distance.
- TopVia1 drawn 0.42 um: Magic found no room for the cut (its rule needs 0.62 um); drawn 0.64 um.
- dp and dn on neighbouring Metal3 tracks across the cell carried 35 and 33 fF. On Metal5 lines 0.5 um
  apart they still coupled 11 fF to each other; 2.4 um apart and 0.22 um wide, 2.2 fF, and 8.2 fF each in all.
- The steering pair under the last PMOS output gates saved 6 um but put clock_mid's Metal4 drops over tp's
  track: tp 3.00 fF against tn 2.78 fF. The pair went back east of every other device (2.53 and 2.47 fF).
  The dp gate line, which runs down to its Metal5 line, ran beside tp's drain drop over 1.4 um and dn's over
  0.7 um; with the drain vias at the strip's channel end both run about 0.6 um (0.23 and 0.21 fF).
- A gate bar led east of a device reached within 0.09 um of the next ring's Metal1 (M1.b): 0.6 um more space.
- XM51's 0.3 um strip carried too little Metal1 for its via (M1.d): the strip's Metal1 is widened.

## Layout: cml_latch, preamp and core

Magic Tcl scripts layout/cml_latch.tcl, layout/preamp.tcl and layout/core.tcl (`make layout`), the kit's
device generators, Metal2 columns, Metal3 straps along the rows and Metal4 jumpers across them.
`signoff run signoff/core.toml --only drc,lvs,pex`:

| cell | DRC | LVS | area | wiring |
|---|---|---|---|---|
| cml_latch | clean | 12 devices, 9 ports match | 344 um2 | 65.6 fF |
| preamp | clean | 29 devices, 8 ports match | 923.8 um2 | 146.8 fF |
| core | clean | 157 devices, 16 ports match | 9649.7 um2 | 1001.4 fF |

(First cut, commit ff9d7a0. Since the latch at twice the current, below: cml_latch 506.9 um2 and 85.4 fF,
preamp 923.8 um2 and 142.6 fF, core 11450.9 um2 and 1127.3 fF.)

Differential nets of the first cut's extracted core, wiring capacitance summed over the net: pre_p 18.3 and pre_n 17.8 fF,
first_p 39.0 and first_n 40.0 fF, second_p 25.6 and second_n 25.6 fF, dp 45.1 and dn 46.2 fF (the schematic
carried 5, 5, 5 and 20 fF estimates); ck1p 48.3, ck1n 44.5, ck3p 33.5, ck3n 30.9 and vbn 98.9 fF; inside cml_latch qp 16.4 and qn 16.9 fF, inside preamp first_p and
first_n 10.3 fF each, outp and outn 9.2 fF each. cml_latch's ckn line is 1.35 fF heavier than ckp, since ckn also
reaches XM10 at the top of the cell; every latch is the same cell, so L1's two latches and L3's two see the same
clock lines. Plots: doc/plots/cml_latch_layout.png, preamp_layout.png, core_layout.png
(`make layout-plots`).

Matching as drawn: cml_latch's input pair XM1/XM2 as single fingers ABBA between XM8 and XM9, its cross pair
XM3/XM4 and clock pair XM5/XM6 as two-finger units ABBA, dummies at each row's ends; preamp's XM15/XM16 and
XM24/XM25 as two-finger units ABBA with dummies. XM17 and XM26 are split into two rows of equal halves (parallel
fingers, which LVS merges). R2 (32 um) is two 16 um halves in series, one rppd each: the extracted netlist carries
two more rppd heads, 2 x 70 ohm on 16.9 kohm, which moves swing_reference by about +2 mV (the swing target 0.36
vdd by 0.5% of itself).

Failures met while drawing, with cause and fix:
- LVS saw no rppd: Magic's IHP output draws PolyRes and SalBlock but neither pSD nor EXTBlock over an rppd, and
  Magic reading the GDS back needs both to find the resistor. scripts/gds_rppd.py draws pSD and EXTBlock over the
  resistor's poly grown by 0.18 um, as the kit's own rppd PCell does; `make layout` runs it on every GDS.
- Rebuilt cells with doubled shapes: `load` read the .mag saved by the run before, and the script painted over it.
  Each script deletes its own .mag and GDS first.
- Via2 on the gate bar of a 0.3 um multi-finger device lacked its Metal2 overlap (V2.c1): the generator's bar has
  notches between the contact pads. Via2 sits on a gate, and Metal2 is drawn over the bar where a via lands.
- w=0.5 um single fingers (preamp XM5, XM8): the generator's gate via1 stands under 0.21 um from the
  source and drain via1 (V1.b). Their source and drain vias are left off (viasrc 0 viadrn 0) and the drain is
  taken on Metal1 to a via1 beside the device.
- preamp XM3 (w=0.15 um, l=4 um): the generator's gate contact Metal1 ends 0.13 um from the source and drain
  Metal1 (M1.b). Drawn with gate_to_diffcont 0.3, which moves the diffusion contacts 0.11 um outwards; w and l are
  unchanged.
- Single-finger gate pads on Metal2 under the area rule (M2.d): the pads are widened to 0.6 um.
- preamp: the upper tail row stood under 0.33 um from the p-tap bar above it (pSD.j), and the PMOS gates under
  0.33 um from the n-tap bar (pSD.i): the tail row moved 0.5 um down and the n-tap bar 0.2 um up.
- The core's supplies carry about 8.4 mA, more than a 1 um Metal1 rail should: vss is a Metal1 plate under the
  clock bus (8 um with the cells' rails), and vdd a 4 um Metal1 band with Metal2 over it above the cells
  (the core grew from 42 to 45 um in height).
- ck3p read 34.1 fF against ck3n's 25.2 fF: on the bus ck3p ran between two clock lines and ck3n beside the short
  ib_cmp line, and 5.4 um longer. Each clock pair now runs at one length between two vss shields (47.4 um high);
  ck3p 33.5 and ck3n 30.9 fF, ck1p 48.3 and ck1n 44.5 fF, the rest being the cells' own: cml_latch's ckn reaches
  XM10 (1.35 fF more than ckp), and dac_switch's ckn pin, which takes ck1p, carries 3.3 fF more than its ckp.
- Straps ending on a via lacked the 0.05 um end overlap (V2.c1, M3.c1, M4.c1): every strap runs 0.05 um past
  its last via, and short straps are stretched to the Metal3 and Metal4 area rule.
- dac_switch, drawn on its own branch, moved its clock and ib_sw pins and its height between two merges, and
  the core's LVS lost ck1p, ck1n and ib_sw. core.tcl now reads dac_switch's size and pin places from the
  cell's own labels.

## Loop bench on the extracted core

The loop bench reads the DAC current at the steering pair, the two devices that switch isrc into tp and tn.
The extraction renumbers devices (x401 and x19 in the first drawn core), so a fixed probe no longer reaches
them. The current at the DAC source's side of isrc cannot stand in: in a loop run at ss_1v08_m20c the pass
device's current less the clear device's has the steering pair's mean (39.1 uA) but differs from it by 35 uA
rms, because isrc swings about 0.25 V at every switching and its capacitance carries that charge (run
/work/runs/probe_tt, schematic core). The loop bench is therefore a Tcl command (scripts/loop_bench.tcl) that
finds the pair in the netlist that runs by its nets (gate on dp or dn, channel between isrc and tp or tn), puts
their names into benches/loop.sp, runs ngspice and then the same measurement script. On the schematic it finds
xswitch.xm29 and xswitch.xm30, as the deck named them before.

## Comparator on the extracted core

Failure: on the first cut's extraction the comparator decided 2 mV after -20 mV the wrong way, -301 mV at
tt_1v20_27c and -295 mV at ss_1v08_m20c at 307 ps (the gates switched a period late; hysteresis 3.0 and
4.8 mV), and the loop delay read 0.894 T at tt_1v20_27c. Cause: the wiring, 39 and 40 fF on first_p and
first_n (17 fF between them) against the 5 fF estimated, 33 fF of it inside the two L1 cells, where qn and qp
ran 0.21 um apart over the whole 20 um row; the preamplifier's outputs likewise (18 fF, 6.6 between them).
At ss_1v08_m20c ck1 swings only 0.31 V per side (0.66 to 0.97 V; XM10, gate at 0.66 V, does not conduct
there): the tank-like source's step crosses zero at the pins 95 ps after it starts (1.5 kohm on about 25 fF),
the preamplifier's output 83 ps later, and L1 begins its hold at -17 mV for a preamplifier output of +6 mV,
then drifts toward zero instead of regenerating. Even with no wiring capacitance at all this circuit read only
+326 mV at ss_1v08_m20c (and 0.723 T).

Fix, in part (doc/attempts/comparator_decision.md): each latch's and each preamplifier stage's outputs 1 um
apart with the source strap between them, in the next stage's input order (first_p 29 fF, 6.7 between the
pair; pre_p 14 fF, 2.6), then the latches at twice the current on half the load, with a twice wider cross
pair, so that the swing and the loop gain stay and the wiring charges twice as fast; the swing loop's replica
keeps its ratio (16 loads over 1/16 of a tail). Netlist trials showed a wider clock pair or data pair, or a
faster preamplifier, hurt or did nothing. Extracted core, nominal: tt_1v20_27c +63 mV and 0.825 T,
ss_1v08_m20c -41 mV and 0.797 T, ss_1v08_85c +3.9 mV and 0.714 T, ff_1v32_m20c +397 mV and 0.796 T,
ff_1v32_85c +192 mV and 0.811 T. Still open: row 1 at ss_1v08_m20c, and the loop delay at ss_1v08_85c,
where L3 at twice the current passes the decision earlier (sine switching 163 ps against 188 ps at
ss_1v08_m20c); the skew of ck3 in clock_shaper was set for the old L3.


## Bias reference: mismatch of the core

Cause. The constant-gm core moved every ib_* together: in mismatch sample 12 at ss_1v08_m20c ib_cmp and ib_clk were
16% low (28.5 uA), which alone put row 1 under 250 mV (213.4 mV, run F) and the tank under Q 40 (39.2, run E). The
core's loop sets I R1 as the difference of MM1's and MM2's gate voltages, about 78 mV at ss_1v08_m20c and 109 mV at
tt_1v20_27c, so a Vt difference between MM1 (2 um by 0.5 um, 3.9 mV one sigma in the kit's model) and MM2 moves the
current by one to two times its ratio to I R1; MP1 against MP2 enters the same way through the current ratio of the
two legs. A scratch Monte Carlo of the bias cell alone (many loaded copies in one operating point, outputs into
NMOS diodes without mismatch, 200 copies a case; deck and script in /work/runs/bias/mc, not committed) gave these
one-sigma spreads of ib_cmp at ss_1v08_m20c, mismatch on for one group at a time (the others with mm_ok=0):

| group | first cut | eight units |
|---|---|---|
| all devices | 7.0% (tt_1v20_27c 5.2%) | 3.0% (tt_1v20_27c 2.3%) |
| MM1, MM2 | 5.5% | 2.1% |
| MP1, MP2 | 3.4% | 1.3% |
| R1 | 0.5% | |
| MPcmp alone (MPq alone, on ib_q) | 1.0% (1.7%) | 1.0% (1.7%) |
| all but the core and MPcmp, MPq | | 0.2% |

Fix. The core now runs at eight units of the first cut's size at the same channel length (0.5 um) and current
density: MP1 and MP2 40 fingers of 1 um, MM1 8 fingers of 2 um, MM2 32, R1 eight strips of 1 um by 16 um in parallel
(separate instances, as the bias_ok detector's Rx and the start-up bench's measuring resistor). Each unit carries the
old reference, so every node voltage and every output (mirrored from MP2's 1 um fingers at 5.2 uA each at typical)
stay as they were, and the core's Vt mismatch falls as one over the square root of its area. The output mirrors
cannot grow at the same length and density without changing their current, so MPcmp, MPclk and MPq keep their own
share (1.0 and 1.7%). Four units gave 3.8% and six 3.0% at ss_1v08_m20c in the same scratch runs; sixteen gave
2.2% for ib_cmp and ib_clk against 2.9 to 3.1% for eight in a second set of draws, for another 0.4 mA at typical. Eight
units cost 7 x 2 x 26 uA = 0.36 mA more at typical (0.55 mA at ff_1v32_85c), about 0.44 mW at 1.2 V. The unit
reference (one strip's current) is what the start-up bench measures, so its iref_design table holds unchanged.

Start-up bench at each corner (`signoff sim signoff/kresa.toml startup --corner C`, runs
/work/runs/bias/base_startup_C before, /work/runs/bias/k8_startup_C after):

| corner | iref | vcm | wake_ns | bias_ok_ns | vcm_ns | bench idd | power-down |
|---|---|---|---|---|---|---|---|
| tt_1v20_27c | 25.98 uA, same | 0.9186 V, same | 23.9 -> 7.1 | 9.1 -> 4.6 | 37.2 -> 32.2 | 722 -> 1087 uA | 19 -> 35 nA |
| ss_1v08_m20c | 17.04 uA, same | 0.8434 V, same | 35.8 -> 12.2 | 18.9 -> 9.3 | 51.9 -> 43.5 | 457 -> 695 uA | 0.4 -> 0.5 nA |
| ss_1v08_85c | 24.62 uA, same | 0.9039 V, same | 32.0 -> 10.2 | 15.3 -> 7.1 | 40.8 -> 33.4 | 646 -> 990 uA | 47 -> 92 nA |
| ff_1v32_m20c | 28.26 uA, same | 0.9054 V, same | 18.5 -> 4.4 | 5.3 -> 3.1 | 30.2 -> 26.4 | 815 -> 1216 uA | 14 -> 21 nA |
| ff_1v32_85c | 39.57 uA, same | 1.0266 V, same | 18.8 -> 5.1 | 5.4 -> 2.9 | 28.0 -> 23.8 | 1109 -> 1669 uA | 0.81 -> 1.59 uA |

iref_ratio and startup (ibias_ratio 1.000) are unchanged at every corner. The reference settles faster: MP2's
transconductance grew eightfold while the gate line's width grew from 73 to 143 um. Scratch operating points
without mismatch read every ib_* and vcm within 0.02% of the first cut's at each of the five corners. Power-down at
ff_1v32_85c (`signoff sim signoff/kresa.toml powerdown --corner ff_1v32_85c`, run /work/runs/bias/k8_powerdown_ff_1v32_85c):
6.83 uA (limit 20).

Rows over mismatch (schematic):

- tank_q_mismatch, `signoff sim signoff/kresa.toml tank --corner tt_1v20_27c --samples 40 -j 2`: before Q 38.2 to
  60.8 (one sigma 5.39), 2 of 40 under 40, sample 12 lowest (run /work/runs/bias/base_tank_tt_mc; run E read 39.2 to
  64.5 on an older tank); after Q 42.5 to 55.6 (one sigma 3.07), all met, sample 12 at 54.3 (run
  /work/runs/bias/k8_tank_tt_mc). Nominal Q 49.36 before and after.
- Row 1, `signoff sim signoff/core.toml comparator --corner ss_1v08_m20c --samples 40 -j 2` (run
  /work/runs/bias/k8_cmp_ssm20_mc, 37.5 CPU-minutes): ib_cmp 31.25 to 35.06 uA over the 40 samples (nominal 33.9,
  one sigma 0.93 uA, 2.8%), sample 12 at 34.83 uA; decision 237.6 to 342.6 mV, sample 40 alone under 250 mV;
  loop_delay 0.772 T nominal. Changing the bias cell's instances redraws every sample, so sample 40 is a new draw.
  Its ib_cmp is 32.16 uA (5% low), its preamplifier gives L1 4.0 mV at the edge (6.8 nominal) and its hysteresis
  is 2.4 mV. Rerun by hand from that sample's folder with MPcmp and MPclk 5.4% wider (the same draw, currents at
  nominal) it reads 311.9 mV; with MPclk alone wider, 311.8 mV; with MPcmp alone wider, 253.3 mV (runs
  /work/runs/bias/s40_bias_nominal, s40_clk_nominal, s40_cmp_nominal). So this sample's margin goes with ib_clk:
  a 5% lower clock current takes 74 mV, where sample 4, with ib_cmp 8% low but the comparator's own mismatch
  small, reads 314.6 mV. The bias cell's remaining spread is now the smaller part; the comparator's and the clock
  shaper's sensitivity to ib_clk in such a sample is not changed here.

## dclk on the extracted core

Failure: the first loop run with the drawn core's extraction in place of its schematic (tt_1v20_27c, twice-current
latches, run /work/runs/int_loop_tt_oldtrim) gave no record: dclk toggled from enable to about 40 ns, again for
a few periods near 105 ns, and otherwise stayed low, while dout kept changing. A 40 ns and an 80 ns rerun of the
same deck with dac_switch's clock nodes written (/work/runs/dclk) showed the clock converter's second stage
output, clock_n, swinging only 0.29 to 0.90 V after the first 30 ns, against rail to rail at first. The
converter is a chain of small inverters (4 um and 2 um) whose nodes carry 14 to 24 fF of wiring in the drawn
dac_switch (clock_b 18.2, clock_n 16.8, clock_coupled 15.8, sample 24.4 fF), so its AC-coupled, self-biased
stages lose swing at 3.256 GHz, and the dclk chain, which has one gate more than the flop's clock, drops out.
The same extraction with the converter's six devices doubled (m=2 on the devices driven by clock_gate_p,
clock_gate_n, clock_coupled and clock_n, netlist trial) kept dclk toggling to 80 ns, with clock_n at 0.14 to
1.02 V.

Fix: the six converter devices twice as wide in the cell (M68, M36, M38 8 um; M69, M37, M39 4 um) and the
header M74 with them (16 um), drawn in dac_switch; its DC current at tt_1v20_27c rises from 0.74 to 0.98 mA
(operating point of the cell's schematic alone, /work/runs/conv). On the extraction dclk now runs through the whole record
at tt_1v20_27c and at both ff corners (run /work/runs/ext1, sweeps/loop-extracted.md). At the ss corners it
still stops, with the clock shaper's divider: see "The loop on the extracted core".

## dout's rising and falling edges

Failure: dout's two edges sat at different distances from dclk's rising edge: at 0.39 and 0.62 T at
tt_1v20_27c, 0.41 and 0.77 T at ss_1v08_m20c, 0.43 and 0.60 T at ff_1v32_85c (dac_switch alone, data settled
0.45 T after ck1's edge, 150 ohm clock source, 20 fF on dout and dclk; the cell's schematic in a scratch bench,
/work/runs/flop). The loop
on the extraction lost its record where a late decision pushed one edge within 0.2 T of dclk (run ext1).
Cause: in the TSPC flop q falls one stage after sample rises (through M49/M50) but rises two stages after it
(flop_y falls through M46/M47, then M48 pulls q up), and the buffer's pull-up M78 (4 um) was slower into the
14 um output gate than its pull-down M79.
Fix: M46, M47 and M48 4 um, M78 8 um (the other variants tried in the same bench: M78 alone; M78 with M79
halved; all of these with M49/M50 halved). Same bench: 0.46 and 0.53 T at tt_1v20_27c (margin 115.5 to 142.3
ps), 0.54 and 0.66 T at ss_1v08_m20c (66.8 to 100.6 ps), 0.48 and 0.54 T at ff_1v32_85c (121.3 to 142.7 ps).

## L3's clock: a quarter-period window

L3 tracks for about half a period, so a decision that L2 resolves late reaches the steering gates in the middle of
a DAC pulse (row dac_late_switches: 4 at tt_1v20_27c, 26 at ss_1v08_m20c). An L3 clock that opens where it opens
now and closes about a quarter period later was shaped in the clock shaper alone (doc/attempts/dac_late_switches.md);
it is not kept. What was learned:

- A tail switch under the ck3 driver makes ck3 the AND of the driver's phase and a shut phase with no added current:
  while shut, the driver's own tail current holds ck3n low. A shut phase taken one or two stages after s3 turned the
  tail off before ck3 had moved (ck3 lagged s3 by about 50 ps behind its 108 um gate load, and the closing edge is
  needed about 130 ps after s3's): L3 never opened. The closing edge comes from the opposite half period of an
  earlier node, best the sine itself (a pair on sine_gate against input_bias).
- ck3's node as built (450 ohm on about 250 fF) is slower than the window. With L3 holding for three quarters of a
  period, ck3p and ck3n settle further apart before each opening, and L3 opened 9 ps late at tt_1v20_27c and 26 ps
  late at ss_1v08_m20c, where ck3p - ck3n reached only -0.05 V in the window. Fix: the opening's delay moved ahead
  of the driver (a copy stage s4 of s3, 24 um so that s3 keeps its load), ck3's gate load and skew resistor
  removed and its loads widened to 3 um.
- An 8 um shut stage on the sine did not steer the 32 um tail switch at ss_1v08_m20c (shut_p - shut_n about
  +-0.2 V), so part of the tail still flowed into ck3n at the opening. Fix: 16 um and 1.5 mA; the window is then
  89 ps at tt_1v20_27c and 74 ps at ss_1v08_m20c, ck3p - ck3n reaching -0.39 and -0.19 V.
- With s4 alone the opening tracked the corner the wrong way (6 ps early at tt_1v20_27c, 2 ps late at
  ss_1v08_m20c); a 10 um gate load and a 1 um by 100 um rppd from s4p to the footer put the switching instant
  within -0.4 to +3.0 ps of the cells as built at every corner (comparator bench, sine mode), loop delay 0.778 to
  0.819 T, row 1 356.7 mV at ss_1v08_m20c.
- Not solved: in the loop that cut reads 5 late switchings at tt_1v20_27c and 25 at ss_1v08_m20c, where the loop no
  longer shapes the noise (replica -1.8 dB, bins 66 and 67 above the replica), and at ss_1v08_85c the gates'
  crossings spread over 85 ps and dout still comes within 61 ps of dclk; the applied level is 0.78 dB off at
  tt_1v20_27c (0.31 before). The cause at ss_1v08_m20c is not found yet: a window of about 97 ps
  (shut stage on s1) reads no better there (37 late switchings, no record). Still to look at: a decision that L2
  has not resolved when L3 closes is regenerated by L3 alone, from whatever L3 holds, with ck3's hold drive as low
  as +0.35 V at ss, and the gates' levels over the pulse now come from L3's hold.

## The loop on the extracted core

Failure: with the drawn core's extraction in the whole loop (`make loop-extracted`, sweeps/loop-extracted.md)
the loop gives a record at the ff corners only. At tt_1v20_27c dout comes within 17.7 to 53.0 ps of a dclk
edge (the record needs 0.2 T, 61 ps), with the schematic's trim, with the extraction's own trim and with the
balanced flop (runs ext1, ext2, ext3). At ss_1v08_m20c and ss_1v08_85c the clock shaper's divider output
clk_seq sticks and stops, dclk stops, valid never rises and dp - dn keeps one sign (run ext1).
Cause: the comparator on the extraction is slower and its decisions spread. At tt_1v20_27c (run ext2, -6
dBFS) the zero crossings of dp - dn lie between 0.28 and 0.64 T after dclk's rising edge for 90% of them and
reach 0.09 and 0.96 T, against 0.33 to 0.53 T (90%) and 0.27 to 0.69 T on the schematic at ss_1v08_m20c (run
/work/runs/sch3); a decision that arrives at the flop's sampling edge moves dout by up to a period.
This is row 1's failure on the extraction (doc/attempts/comparator_decision.md). At the ss corners the clocks
themselves fail: ck1 swings about 0.31 V per side into the extracted load there, which is the level the
divider and dac_switch's clock converter were sized for at the edge of working.
Also seen: the extraction's own trim sets dac_phase 25 to 51 degrees earlier than the schematic's (the
switching instant is later), and with it the loop's pulse reads 0.369 to 0.377 at the ff corners.
Cost: every finger is a device of its own in the extraction (408 NMOS and 92 PMOS where the schematic has 92
multi-finger devices), and a loop run took 23 to 38 CPU-minutes against 12.4 to 14.1 for the schematic's runs
beside them (runs ext1, ext2 and /work/runs/sch3), so signoff/kresa.toml keeps the core's schematic for CI.
Not fixed: the comparator's speed on the extraction and the clocks at the ss corners.

## Tank centre in the macro

Failure: with the recorded trim the tank in the macro centred 18 to 22 MHz low at every corner: 2420.3 to
2423.9 MHz on the drawn core's extraction and 2423.0 to 2426.3 MHz on the core's schematic (runs
/work/runs/t0_drawn and t0_sch), while the tank rows read 2441.6 to 2442.3 MHz. Every loop run had its noise
notch near 834 MHz instead of 814 MHz.
Cause: benches/tank.sp, on which both the trim search and the tank rows run, loaded tp and tn with the
preamplifier and dac_switch but not with the macro's 30 fF wire estimate on each node, nor with the core's
latches or the drawn core's wiring. The rows were judged on the circuit that the trim was searched on, so they
returned its target.
Fix: the tank and ring-down decks share benches/tank_macro.spice, which places the core (its schematic, or its
extraction where the configuration draws it) and the macro's wire estimates (kresa_wires in spice/kresa.spice),
and the trim was searched again at every corner (run /work/runs/trim_sch). It is searched in signoff/kresa.toml,
on the core's schematic, because its dac_phase column must suit the loop that CI runs there. The drawn core's
wiring takes 2.4 to 2.8 MHz more (2.4 to 2.7 with the earlier trim), so with that trim the drawn core centres at 2439.1 to 2439.8 MHz with Q 48.3
to 50.2 (tank_centre_drawn_core and tank_q_drawn_core in signoff/core.toml, run /work/runs/t1_drawn); `make
loop-extracted` searches the extraction's own trim on the same deck.
Also seen: in that deck the core's latches need a held decision. Left alone, the operating point puts L1 on its
symmetric, metastable solution, and the tank read Q 64.4 instead of 48.5 at ff_1v32_85c on the schematic (earlier trim, single runs by hand, not kept); L1 and L3
are held now, and the deck prints no figure unless L2 follows L1 and the sink pulls tp below tn.
