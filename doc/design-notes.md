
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
