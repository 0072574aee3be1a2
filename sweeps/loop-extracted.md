# The loop on the drawn core's extraction

Outside CI. `make loop-extracted` runs the trim bench and then the loop bench of signoff/kresa.toml with
`-D core_layout=build/layout/core.gds`, so that the core (preamplifier, latches, dac_switch) is the extraction
that signoff makes from build/layout/core.gds (devices and wiring capacitance, no wire resistance) and every
other cell is its schematic. The trim comes from the same view (build/extracted/trim.spice, passed to the loop
bench as KRESA_TRIM). With `--corner` the loop bench runs both of its input levels (-6 and -10 dBFS) at each
corner. Results land in build/extracted; the runs below were made by hand with the same commands into
/work/runs, as each names.

## Why it is not in CI

Magic writes every finger of a multi-finger device as a device of its own: the extracted core holds 408 NMOS,
92 PMOS, 21 rppd and 5 MIM devices with 1086 wiring capacitors, where its schematic has 92 multi-finger
devices. A loop run on the extraction took 23.3 to 37.8 CPU-minutes (loop_minutes, runs ext1 and ext2, 8 to 12
jobs on 8 cores); schematic loop runs made beside them took 12.4 to 14.1 (runs /work/runs/sch3, one at a heavier
load 23.0), and 8.5 to 11.7 in CI run L. CI runs the loop six times (five corners at -6 dBFS, and tt at -10
dBFS), which on the extraction would be 140 to 230 CPU-minutes for the loop alone, against CI's aim of 180
CPU-minutes in all and its 120-minute stop on a 2-core machine. signoff/kresa.toml therefore simulates the
core's schematic; pending row kresa-core says so.

## Run ext1: cells of commit c3820e0 with its trim/trim.spice (made on the core's schematic)

The core extracted after the clock converter's devices were doubled (dac_switch). The trim was the one made on
the core's schematic, so dac_phase does not suit the extraction's later switching (the extraction's own trim,
run trim_ext below, sets it 25 to 51 degrees earlier). Runs /work/runs/ext1/CORNER.

| corner | input | replica | bins 66 / 67 | dout margin | pulse | history | late switches | valid | power | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_1v20_27c | -6 dBFS | no record: dout crosses 53.0 ps from a dclk edge | | | | | | | | |
| tt_1v20_27c | -10 dBFS | no record: dout crosses 17.2 ps from a dclk edge | | | | | | | | |
| ff_1v32_m20c | -6 dBFS | 21.82 dB | -19.19 / -29.53 dBc | 110.0 ps | 0.3561 | 8.12% | 6 | 76.9 ns | 23.7 mW | 29.1 min |
| ff_1v32_m20c | -10 dBFS | 33.05 dB | -31.14 / -36.55 dBc | 109.1 ps | 0.3590 | 6.68% | 3 | 76.9 ns | 23.7 mW | 23.3 min |
| ff_1v32_85c | -6 dBFS | 19.92 dB | -17.17 / -29.34 dBc | 106.1 ps | 0.3532 | 3.78% | 14 | 74.8 ns | 28.0 mW | 23.7 min |
| ff_1v32_85c | -10 dBFS | no record: dout crosses 30.5 ps from a dclk edge | | | | | | | | |
| ss_1v08_m20c | both | no record: no dclk edge after 150 ns | | | | | | | | |
| ss_1v08_85c | both | no record: no dclk edge after 150 ns | | | | | | | | |

At tt_1v20_27c (-10 dBFS) dout's rising edges sat at 0.31 to 0.37 T after dclk's rising edge and its falling
edges at 0.60 to 0.73 T, one rising edge at 0.06 T after a late decision; the zero crossings of dp - dn spread
from 0.17 to 0.87 T. At ss_1v08_m20c the clock shaper's divider output clk_seq stuck high from 30 to 70 ns and
stopped at 100 ns, dclk stopped at 60 ns, valid never rose and dp - dn stayed positive (0.08 to 0.34 V): the
clocks at that corner do not survive the extraction's load (design notes, "The loop on the extracted core").

## Run trim_ext: the trim on the extraction, cells of commit c3820e0

Runs /work/runs/trim_ext/CORNER; the trim file /work/runs/trim_ext/trim.spice.

| corner | vtune | code | f0 | Q | dac_phase (schematic trim) | Ipk |
|---|---|---|---|---|---|---|
| tt_1v20_27c | 0.373 V | 20 | 2442.3 MHz | 49.37 | 124.8 (155.0) | 98.5 uA |
| ss_1v08_m20c | 0.298 V | 42 | 2442.2 MHz | 49.98 | 131.8 (177.7) | 55.0 uA |
| ss_1v08_85c | 0.382 V | 33 | 2441.9 MHz | 50.82 | 110.5 (163.2) | 65.4 uA |
| ff_1v32_m20c | 0.399 V | 10 | 2441.7 MHz | 49.63 | 126.1 (153.7) | 122.7 uA |
| ff_1v32_85c | 0.455 V | 7 | 2441.6 MHz | 50.73 | 122.4 (154.0) | 148.7 uA |

The tank's columns equal the schematic's because the tank bench of that commit did not place the core at all,
nor the macro's wire estimates on tp and tn, so in runs ext1 to ext3 the tank centred about 20 MHz low (design
notes, "Tank centre in the macro"); the DAC's phase moves with the later switching. The ss figures come from a loop whose clocks stop (run ext1), so their
dac_phase and Ipk are not a trim that works.

## Run ext2: cells of commit c3820e0 with the extraction's trim (run trim_ext)

`KRESA_TRIM=/work/runs/trim_ext/trim.spice signoff sim signoff/kresa.toml loop -D core_layout=build/layout/core.gds
--corner C --out /work/runs/ext2/C -j 1`, at tt_1v20_27c and the ff corners (the ss corners' clocks stop, run
ext1). About 8 to 11 jobs on 8 cores.

| corner | input | replica | bins 66 / 67 | dout margin | pulse | history | late switches | valid | power | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_1v20_27c | -6 dBFS | no record: dout crosses 28.1 ps from a dclk edge | | | | | | | | |
| tt_1v20_27c | -10 dBFS | no record: dout crosses 44.4 ps from a dclk edge | | | | | | | | |
| ff_1v32_m20c | -6 dBFS | 18.74 dB | -16.51 / -23.56 dBc | 110.2 ps | 0.3689 | 7.50% | 2 | 76.9 ns | 23.7 mW | 28.4 min |
| ff_1v32_m20c | -10 dBFS | 33.00 dB | -35.54 / -31.41 dBc | 109.2 ps | 0.3729 | 5.03% | 6 | 76.9 ns | 23.7 mW | 37.8 min |
| ff_1v32_85c | -6 dBFS | 21.39 dB | -19.18 / -26.09 dBc | 106.2 ps | 0.3737 | 3.97% | 4 | 74.8 ns | 28.0 mW | 37.3 min |
| ff_1v32_85c | -10 dBFS | 22.48 dB | -20.50 / -26.20 dBc | 105.9 ps | 0.3770 | 2.20% | 3 | 74.8 ns | 27.9 mW | 27.1 min |

With its own trim the extraction's loop pulse reads 0.369 to 0.377 at the ff corners, above the schematic's
0.355 to 0.362 (run H); row 3 does not follow it (18.7 and 21.4 dB). At tt_1v20_27c (-6 dBFS) dout's rising
edges sat at 0.31 to 0.36 T after dclk's rising edge and its falling ones at 0.60 to 0.64 T, with the zero
crossings of dp - dn from 0.09 to 0.96 T: late decisions put single edges at 0.01 and 0.09 T.

## Run ext3: the balanced dout flop (commit of "dac_switch: the retiming flop's q-rising path ...")

The flop change (design notes, "dout's rising and falling edges") does not move the trim; the extraction's trim
of run trim_ext. tt_1v20_27c, runs /work/runs/ext3/tt_1v20_27c.

| corner | input | result |
|---|---|---|
| tt_1v20_27c | -10 dBFS | no record: dout crosses 17.7 ps from a dclk edge |

## Run trim_ext2: the trim on the extraction, with the tank loaded as in the macro

The tank deck places the core (here its extraction) and the macro's wire estimates (commit of "Tank benches load
the tank as the macro does"), and the phase deck the macro's clock and isrc wire estimates. Runs
/work/runs/trim_ext2/CORNER, the trim file /work/runs/trim_ext2.spice; the recorded trim (trim/trim.spice, core's
schematic, run /work/runs/trim_sch) in brackets.

| corner | vtune | code | f0 | Q | dac_phase | Ipk |
|---|---|---|---|---|---|---|
| tt_1v20_27c | 0.394 V (0.391) | 21 (20) | 2442.0 MHz | 50.95 | 123.8 (155.3) | 97.8 uA |
| ss_1v08_m20c | 0.328 V (0.324) | 43 (42) | 2442.0 MHz | 50.55 | 131.7 (180.4) | 54.8 uA |
| ss_1v08_85c | 0.417 V (0.412) | 33 (33) | 2442.1 MHz | 49.99 | 109.6 (164.6) | 65.2 uA |
| ff_1v32_m20c | 0.415 V (0.413) | 10 (10) | 2441.7 MHz | 49.16 | 125.4 (154.8) | 121.6 uA |
| ff_1v32_85c | 0.475 V (0.473) | 7 (7) | 2441.6 MHz | 50.44 | 121.8 (154.1) | 148.0 uA |

The drawn core's wiring asks 2 to 5 mV more vtune than the schematic; with the recorded trim it leaves the tank 2.4 to
2.8 MHz lower (run N in the README). The ss figures again come
from clocks that stop on the extraction, so their dac_phase and Ipk are not a trim that works.

## Run ext4: the tank centred in the macro, with the extraction's trim (run trim_ext2)

`KRESA_TRIM=/work/runs/trim_ext2.spice signoff sim signoff/kresa.toml loop -D core_layout=build/layout/core.gds
--corner C --out /work/runs/ext4/C -j 1`, all five corners side by side, with up to six other loop runs on 8 cores.

| corner | input | replica | bins 66 / 67 | dout margin | pulse | history | late switches | valid | power | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_1v20_27c | -6 dBFS | fails: dout crosses 27.2 ps from a dclk rising edge, no record | | | | | | | | |
| tt_1v20_27c | -10 dBFS | fails: dout crosses 57.4 ps from a dclk rising edge, no record | | | | | | | | |
| ff_1v32_m20c | -6 dBFS | 20.41 dB | -18.42 / -24.21 dBc | 135.0 ps | 0.3698 | 7.63% | 2 | 76.9 ns | 23.8 mW | 19.6 min |
| ff_1v32_m20c | -10 dBFS | 33.49 dB | -30.87 / -41.13 dBc | 135.4 ps | 0.3739 | 5.02% | 2 | 76.9 ns | 23.7 mW | 21.7 min |
| ff_1v32_85c | -6 dBFS | 17.47 dB | -15.96 / -19.82 dBc | 133.2 ps | 0.3747 | 3.93% | 3 | 74.8 ns | 28.0 mW | 19.3 min |
| ff_1v32_85c | -10 dBFS | 27.40 dB | -24.56 / -38.55 dBc | 124.0 ps | 0.3775 | 1.57% | 8 | 74.8 ns | 28.0 mW | 21.3 min |
| ss_1v08_m20c | both | fails: dclk's last rising edge at 44 ns, clk_seq's at 86 ns, valid never rises | | | | | | | | |
| ss_1v08_85c | both | fails: three rising dclk edges in the run, the last at 131 ns, so no bitstream | | | | | | | | |

With the tank centred, the drawn core reads 20.41 dB at ff_1v32_m20c and 17.47 dB at ff_1v32_85c at -6 dBFS, against
17.75 and 17.72 dB on the core's schematic (run N in the README). The loop on the drawn core fails at three of the
five corners as in runs ext1 to ext3.
