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
120, 40 samples at tt_1v20_27c) is met on this branch but will be missed once the trim aims at 44: a one-sigma
spread of about 10% of 1/Q leaves no room for 2.2 sigma between 44 and 40. It then needs a pending row, such as
`kresa:spec:tank_q_mismatch  missed at a Q 44 trim: 35.8 to 54.6 over 40 samples at tt_1v20_27c, 11 under 40; the
bias reference's mismatch sets half the spread`. The rest of the spread is the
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

### Other figures of this branch

- Tank rows with the committed trim, all five corners (`signoff sim signoff/kresa.toml tank --corner <all five>
  --samples 0`, tank of af2a3ae): f0 2441.2 to 2442.0 MHz, Q 57.4 (tt_1v20_27c), 84.2 (ss_1v08_m20c), 64.1
  (ss_1v08_85c), 52.8 (ff_1v32_m20c), 47.5 (ff_1v32_85c); all met.
- Power-down at ff_1v32_85c (`signoff sim signoff/kresa.toml powerdown --corner ff_1v32_85c`, tank of af2a3ae):
  6.41 uA (run D read 5.9 uA); met. The dump switch sits on with en low, but ib_q is off, so the tail carries
  nothing.

### Seen in files this branch does not change

- benches/loop.sp reads ib_q as the drain current of xtank.xmdiode and takes the tail design as (15 + code / 2)
  ib_q with ib_q nominal 20 uA: the diode is kept one instance and those ratios and that current are kept.
- benches/clock_shaper.sp stands in for the tank's ib_q diode with 2 um by 0.5 um, and scripts/comparator_bench.py
  with 2 um by 0.3 um; the tank's is now 2.5 um by 1 um (ib_q sits about 40 mV higher at typical, 0.478 V against 0.437 V).
- benches/startup.sp holds the reference's design current per locked corner_index only, so at a crossed corner its
  ratio is void once the reference is more than 10% off the borrowed corner's (sweeps/crossed-corners.md).
- xschem/bias.sch: the reference core's mismatch (MM1 2 um by 0.5 um against MM2, R1, MP1, MP2) moves every ib_*
  and sets about half of the tank's Q spread; a larger MM1 and MM2 (same L) would be the next step there.
- The trim bench's dac_phase at tt_1v20_27c came out 195.7 degrees against the committed 199.0; the phase search
  does not involve the tank, so the comparator or DAC changes since the committed trim move it.
