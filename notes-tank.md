## Tank: Q over mismatch, the Q target, crossed corners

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
spread about equally; the brief's premise that the tail alone sets it holds for half of it.

### Tail mirror

The first cut's mirrors were 0.5 um long, the diode 2.5 um by 0.5 um as one finger, the base and trim devices 1.25 um
fingers. The diode's Vt mismatch (3.5 mV one sigma for 1.25 um2) at gm/Id of about 11/V gave about 4% of tail current.
The mirrors are now 1 um long at half the W/L (diode 2.5 um by 1 um in two 1.25 um fingers; base 37.5 um; trim bits
1.25 um by 2^b), so every matched device is drawn of the same 1.25 um by 1 um finger: twice the gate area and
stronger inversion (lower gm/Id), for a smaller current error at the same gate capacitance per unit of current.
For the layout: the diode's two fingers at the centre of the base's 30, common centroid, dummies at the row ends;
the trim bits interdigitated with the base in the same row. Mdiode stays one instance (the loop bench reads ib_q as
its drain current); each matched device is its own instance, none is copied with m.

Doubling the gate area on ib_q alone slowed the Q current: at ss_1v08_m20c, en_q 60 ns after en, the tail settled
to 1% 21.8 ns after en_q, because the mirrors left triode when the series switch closed and their channel charge
kicked the gate line (+49 mV at ss_1v08_m20c in the first cut), and a 4 times larger gate line recovered 4 times
slower. The tail is now steered: while en_q is low, a switch (Mdump, as large as Menable) takes the mirror current to
vdd, so tb and the mirrors stay in saturation and the gate line is hardly kicked when en_q rises (the inverter for
en_q_b is inside the tank). Scratch deck (en at 20 ns, en_q at 80 ns, per-period mean of the cross pair's current,
tank bench's circuit): first cut 9.2 ns at tt_1v20_27c and 10.8 ns at ss_1v08_m20c from en_q to 1% of final; now
see the table below. While en is high and en_q low (about 40 ns of each wake-up) the dumped tail draws its 0.3 to
0.9 mA from vdd.

The 1 um mirrors also copy the design ratio better: at code 56 and ss_1v08_m20c the tail was 455 uA against 15 +
0.5 x 56 = 43 times ib_q (585 uA) in the first cut, 540 uA now; at code 23 and tt_1v20_27c 522 uA (24.8 times
ib_q) then, 572 uA (27.0) now. The committed trim therefore reads higher Q now (table below) until the trim is rerun.
