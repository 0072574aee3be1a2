## DAC source and switch in the loop's conditions

The dac_source bench now loads and drives the pulse as the loop does: L3 as two cml_latch cells with vbn from the
preamplifier's swing loop, clocked by CML pairs from pulse sources through 50 ohm (ck3 40 ps ahead of ck1), a
16-period decision pattern with runs and changes from the latch's levels through its load, dac_switch with its
clock pins on ck1 and 20 fF on dout and dclk, the tank nodes on the off-core inductor with 2.1 pF of MIM each and
the estimated wires of the macro (tp, tn 30 fF, isrc 10 fF, dp, dn 20 fF, clocks 15 fF). dac_sin is 0.3 V through
50 ohm. The pulse is read from the steering pair's channel currents, in windows from one nominal switching
instant to the next, as in the loop bench.

With the cell as it was (schematic, phase not yet trimmed per corner), the bench read what the loop read:
0.345 to 0.352 fundamental per peak over the five corners, 3.9 to 8.2% more fundamental after a change than after
the same decision, and dclk not full swing at both ss corners.

The weak pulse is the isrc node, not the sink. Over a period the pass device's current rises and falls 40 to 60 ps
before the current in the steering pair: isrc moves from 0.44 V on the top to 0.64 to 0.67 V at the minimum, and
its capacitance (the 10 fF wire, the steering sources, the pass drain, and the common node through the pass device
in triode) is charged from the tank through the steering device as the current falls and discharged into the pass
device as it rises. The steering device's gm falls with its current, so the feet lag most. The on gate also moves
about 20 to 30 mV when L3 changes between track and hold, and the steering device copies that motion onto isrc,
drawing C dV/dt from the tank: a dip in the middle of the top and spikes that set the peak. After a change the new
on gate is still rising at the start of the pulse, which moves isrc differently from a run of equal decisions:
that is the history.

An ideal flat-top raised cosine of 100 uA into isrc, in place of the dac_source cell, reads only 0.370 at
tt_1v20_27c in this bench (best phase), with 3.3% history, and 0.368 with 4 um steering devices. So no sink
shape alone reaches 0.40 at the steering drains with the isrc node and the gate motion as they are.

Tried in the dac_source cell at tt_1v20_27c, none kept: a 10 fF MIM from the dump gate to isrc, to supply isrc's
charge in phase (0.297: the sine injects through the whole top); a 2 um pass device (0.339); the pass gate's top
lowered by a divider with the dump bias 0.6 V below vdd, to keep the pass device out of triode (0.323: the tail
then sits at 0.1 to 0.24 V and loses its current).

dac_switch's clock converter: an AC-coupled self-biased inverter of 2 um and 1 um swung only 0.39 to 0.70 V at
ss_1v08_m20c, since at 1.08 V and -20 C an inverter at its trip point is barely on (Vtn about 0.5 V, |Vtp| about
0.56 V). The converter is now a push-pull: ckn is coupled to both gates through 63 fF each, the PMOS gate is
biased from a diode carrying eight ib_sw units (about 110 to 250 uA over the corners) and the NMOS gate from the
output through 20 kohm, so the output settles where the NMOS carries the PMOS's current. Its output swings 0.14 to
1.06 V at ss_1v08_m20c. The next inverters (2 um and 6 um PMOS) were a fanout of three each and gave only 0.8 V
and then a clock that was low for 60 ps of the period, which the retiming flop's delay replica did not pass; they
are now of fanout about one.
