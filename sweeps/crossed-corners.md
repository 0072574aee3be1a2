# Crossed corners

Outside CI. `make crossed` runs `signoff sim sweeps/crossed.toml tank tank_trim startup clock_shaper dac_source
powerdown --out build/crossed` and `signoff sim sweeps/crossed-core.toml comparator --out build/crossed-core`,
printing both into build/crossed.log and build/crossed-core.log. All figures are schematic.

## Corners

| corner | MOS | resistors, capacitors | vdd | temp | trim taken (corner_index) |
|---|---|---|---|---|---|
| ff_wcs_1v20_27c | ff | wcs | 1.2 V | 27 C | tt_1v20_27c (0): same supply and temperature |
| ss_bcs_1v20_27c | ss | bcs | 1.2 V | 27 C | tt_1v20_27c (0): same supply and temperature |
| ss_1v32_85c | ss | wcs | 1.32 V | 85 C | ss_1v08_85c (2): same process and temperature |

ff_wcs and ss_bcs cross the MOS against the passives (fast MOS with slow passives, and the reverse); they are not the kit's mos_sf and mos_fs, which
skew NMOS against PMOS. The crossed pair is at 1.2 V and 27 C so that it shows the process crossing alone. The
benches read trim/trim.spice (the committed trim, made on the first cut's tank) through corner_index. The
tank_trim bench (scripts/trim_tank.py under signoff, the tank part of the trim only, Q target 44) trims the tank at
each crossed corner itself, and its rows say whether a trim there would land.

The comparator bench of signoff/core.toml runs at ss_bcs_1v20_27c only (slow MOS, low resistor values in the
rppd-loaded preamplifier and latches), without mismatch samples.

## Run of f88d580 (2026-12-20, 07:15 UTC, `make crossed CROSSED_JOBS=1`)

The tank is this branch's (1 um tail mirrors, steered tail); trim/trim.spice is the committed one, made on the
first cut's tank, so the tank rows read the trim's drift as well as the crossing.

| corner | figure | value | limit | verdict |
|---|---|---|---|---|
| ff_wcs_1v20_27c | tank.f0_mhz, typical trim | 2360.7 MHz | 2437 to 2447 | missed |
| ff_wcs_1v20_27c | tank.q, typical trim | 41.95 (40.5, 43.5 at code 22, 24) | 40 to 120 | met |
| ff_wcs_1v20_27c | tank_trim.f0_mhz, trimmed there | 2442.45 MHz (vtune 0.469 V, code 19) | 2437 to 2447 | met |
| ff_wcs_1v20_27c | tank_trim.q, trimmed there | 44.37 (42.6, 46.2) | 40 to 120 | met |
| ss_bcs_1v20_27c | tank.f0_mhz, typical trim | 2531.0 MHz | 2437 to 2447 | missed |
| ss_bcs_1v20_27c | tank.q, typical trim | 121.5 (109.3, 136.6) | 40 to 120 | missed |
| ss_bcs_1v20_27c | tank_trim.f0_mhz, trimmed there | 2441.86 MHz (vtune 0.279 V, code 13) | 2437 to 2447 | met |
| ss_bcs_1v20_27c | tank_trim.q, trimmed there | 43.57 (41.8, 45.5) | 40 to 120 | met |
| ss_1v32_85c | tank.f0_mhz, ss_1v08_85c trim | 2271.3 MHz | 2437 to 2447 | missed |
| ss_1v32_85c | tank.q, ss_1v08_85c trim | 56.5 (54.5, 58.7) | 40 to 120 | met |
| ss_1v32_85c | tank_trim.f0_mhz, trimmed there | 2441.89 MHz (vtune 0.620 V, code 18) | 2437 to 2447 | met |
| ss_1v32_85c | tank_trim.q, trimmed there | 43.63 (42.0, 45.4) | 40 to 120 | met |
| ff_wcs_1v20_27c | startup.ibias_ratio | 1.000 (reference 23.8 uA, 0.92 of the typical design 25.8 uA) | 0.99 to 1.01 | met |
| ss_bcs_1v20_27c | startup.ibias_ratio | no value: the reference, 28.6 uA, is 1.110 times the typical corner's design current, outside the bench's 0.9 to 1.1; the ramps and the enable wake-up read the same 28.645 uA | 0.99 to 1.01 | missed (void) |
| ss_1v32_85c | startup.ibias_ratio | no value: 28.3 uA is 1.156 times ss_1v08_85c's 24.5 uA; the three currents agree (28.333 uA) | 0.99 to 1.01 | missed (void) |
| ff_wcs_1v20_27c | dac_source.fundamental_per_peak | 0.3939 (Ipk 91.7 uA, minimum 0.47%) | at least 0.39 | met |
| ss_bcs_1v20_27c | dac_source.fundamental_per_peak | 0.3957 (Ipk 102.0 uA, minimum 0.57%) | at least 0.39 | met |
| ss_1v32_85c | dac_source.fundamental_per_peak | 0.3904 (Ipk 111.3 uA, minimum 1.16%) | at least 0.39 | met, 0.1% margin |
| ff_wcs_1v20_27c | powerdown.idd_ua | 0.69 uA | at most 20 uA | met |
| ss_1v32_85c | powerdown.idd_ua | 0.36 uA | at most 20 uA | met |
| ss_bcs_1v20_27c | comparator.decision_mv, nominal devices | 424.2 mV (424.2 positive, 424.9 negative; preamplifier 97.8 ps, L3 40.1 ps, switching 153.2 ps) | at least 250 mV | met |
| ss_bcs_1v20_27c | powerdown.idd_ua | 0.0093 uA | at most 20 uA | met |
| ff_wcs_1v20_27c | clock_shaper (no project row) | ck1 delay 122.6 ps, ck3 78.8 ps, ck3 lead 43.8 ps, duty 48.9%, ck1 swing 698 mV, ck3 716 mV, 7.25 mA, 0.027 uA off, clk_seq 8 edges, 0 when stopped, 8 on restart | none | recorded |
| ss_1v32_85c | clock_shaper (no project row) | ck1 delay 119.8 ps, ck3 76.9 ps, ck3 lead 42.9 ps, duty 49.3%, ck1 swing 806 mV, ck3 820 mV, 7.97 mA, 0.004 uA off, clk_seq 8 edges, 0 when stopped, 8 on restart | none | recorded |
| ss_bcs_1v20_27c | clock_shaper | not run: stopped at the hand-back | none | not run |

Not finished: `make crossed` was stopped at 08:00 UTC, 45 minutes in, while the clock shaper ran at ss_bcs_1v20_27c
(each clock-shaper run takes about 15 minutes of a loaded core, 171 ns at 2 ps); so build/crossed.log holds no
summary, and the figures above are read from the run folders under build/crossed/spec. The clock shaper at
ss_1v32_85c and the comparator came from the same configurations run by hand on the second core
(`signoff sim sweeps/crossed.toml clock_shaper --corner ss_1v32_85c`, 15 minutes; `signoff sim
sweeps/crossed-core.toml comparator`, 3.5 minutes), same commit.

## Findings

- With the nearest locked corner's trim, the tank's centre misses at all three crossed corners (2271 to 2531
  MHz, 3 to 7% off), and at ss_bcs its Q reaches 121.5: the passives moving against the MOS shift f0 further than a trim made on
  the other passives cannot follow. A trim at the corner itself lands within 0.2 MHz and at Q 43.6 to 44.4, with
  vtune 0.279 to 0.620 V and codes 13 to 19, all inside the ranges: the macro needs its trim per part (or per
  passive corner), not per MOS corner.
- The start-up ratio is void at ss_bcs and ss_1v32_85c only because the bench's design reference is the borrowed
  corner's; the fast ramp, slow ramp and enable wake-up currents agree to five digits there.
- The DAC pulse holds 0.39 with 0.1% to spare at ss_1v32_85c (0.3904).

## Status

The run above was made before the two-stage preamplifier, the new clock lead and the DAC switch's clock converter
were merged (commit f88d580), so its comparator, clock shaper and DAC figures are of the earlier cells; the tank and
start-up figures stand. What failed is listed, not mended: the centre with a trim borrowed from a locked corner
(the trim at wake-up, later work in the specification, is what closes it), and the start-up bench's void ratio at
two crossed corners, whose design reference exists only for the locked corners. Both stand in signoff/pending as
crossed-corner items.

## Run of f5e2f7f (2026-12-20, 22:05 UTC, `make crossed CROSSED_JOBS=2`)

The cells as committed at f5e2f7f (two-stage preamplifier, drawn core's schematic in the block benches, the
clock converter's doubled devices, the balanced dout flop), sweeps/crossed.toml with the core's schematic
(`core_layout` empty) and sweeps/crossed-core.toml with the core's extraction; trim/trim.spice of that commit.
Output in build/crossed.log and build/crossed-core.log (copied to /work/runs/crossed_run.log).

| corner | figure | value | limit | verdict |
|---|---|---|---|---|
| ff_wcs_1v20_27c | tank.f0_mhz, typical trim | 2361.2 MHz | 2437 to 2447 | missed |
| ss_bcs_1v20_27c | tank.f0_mhz, typical trim | 2531.5 MHz | 2437 to 2447 | missed |
| ss_1v32_85c | tank.f0_mhz, ss_1v08_85c trim | 2271.8 MHz | 2437 to 2447 | missed |
| ff_wcs_1v20_27c | tank.q, typical trim | 37.75 (36.5, 39.0) | 40 to 120 | missed |
| ss_bcs_1v20_27c | tank.q, typical trim | 89.73 | 40 to 120 | met |
| ss_1v32_85c | tank.q, ss_1v08_85c trim | 45.78 | 40 to 120 | met |
| all three | tank_trim, trimmed there (Q 50) | 2441.8 to 2442.3 MHz, Q 49.0 to 50.2 (vtune 0.28 to 0.62 V, codes 16 to 22) | 2437 to 2447, 40 to 120 | met |
| ff_wcs_1v20_27c | startup.ibias_ratio | 1.000 | 0.99 to 1.01 | met |
| ss_bcs_1v20_27c, ss_1v32_85c | startup.ibias_ratio | no value: the references (28.6 and 28.3 uA) lie outside the bench's 0.9 to 1.1 of the borrowed corner's design current; the three start-up currents agree | 0.99 to 1.01 | missed (void) |
| ff_wcs, ss_bcs, ss_1v32_85c | dac_source.fundamental_per_peak | 0.3500, 0.3592, 0.3685 | at least 0.39 (this file's copy) | missed, as at the locked corners |
| ff_wcs, ss_bcs, ss_1v32_85c | dac_source.dout_margin_ps | 143.5, 139.2, 137.6 ps | at least 61 | met |
| ff_wcs, ss_bcs, ss_1v32_85c | powerdown.idd_ua | 0.77, 0.014, 0.37 uA | at most 20 | met |
| ff_wcs, ss_bcs, ss_1v32_85c | clock_shaper | ck1 626, 628, 726 mV per side; clk_seq 8 edges running, none stopped, 8 after restart | (no row) | runs |
| ss_bcs_1v20_27c | comparator.decision_mv, extracted core | 24.12 mV (loop delay 0.840 T) | at least 250 | missed |

What changed since the first run: with the trim now aimed at Q 50, the borrowed trim leaves Q at 37.7 at
ff_wcs (under 40) instead of 42; the tank still lands when trimmed at the corner. The comparator on the
extraction misses row 1's level at ss_bcs as it does at the locked ss corner (doc/attempts/comparator_decision.md).
Nothing else stopped working at a crossed corner. The pending rows kresa-crossed-trim and kresa-crossed-startup
stand; the comparator's miss is row 1's.

## Run crossed2: the tank loaded as in the macro

The tank and tank_trim benches alone (`signoff sim sweeps/crossed.toml tank tank_trim --out /work/runs/crossed2
-j 6`) after the tank deck came to place the core and the macro's wire estimates on tp and tn, with the trim
searched again on that deck (trim/trim.spice of the commit "Trim searched again on the tank as the macro loads it").
The other benches do not read the tank or the trim's tank columns and were not run again.

| corner | borrowed trim: f0, Q | trimmed there: f0, Q, vtune, code |
|---|---|---|
| ff_wcs_1v20_27c | 2360.0 MHz, 37.62 (missed, both) | 2442.0 MHz, 50.08, 0.498 V, 22 |
| ss_bcs_1v20_27c | 2532.4 MHz (missed), 89.90 | 2442.2 MHz, 49.56, 0.298 V, 16 |
| ss_1v32_85c | 2274.3 MHz (missed), 46.10 | 2442.3 MHz, 48.95, 0.652 V, 21 |

The findings of the run of f5e2f7f stand: a borrowed trim misses the centre by 3 to 7% and leaves Q at 37.6 at
ff_wcs, and a trim made at the corner lands.
