# Kresa

Kresa is a hard macro for a 2.4 GHz ISM-band receiver on IHP SG13G2: an undersampled, second-order,
single-bit LC bandpass sigma-delta ADC. It digitises the LNA output centred at 2.442 GHz with a
3.256 GHz clock (four times the centre frequency divided by three), so the signal's replica lands at
fs/4 = 814 MHz for digital down-conversion. Feedback is a raised-cosine current DAC whose pulse is shaped
by a sine locked to the clock, with a flat top, so it keeps the feedback at 0.75 fs that an NRZ pulse
loses and switches where its current and slope are zero. The macro powers down between receive slots
and wakes up in a defined sequence. It builds on "A 1.3V 26mW 3.2GS/s Undersampled LC Bandpass
Sigma-Delta ADC for a SDR ISM-band Receiver in 130nm CMOS" (Beilleau, Aboushady, Montaudon, Cathelin).

## Block diagram

```
 inp,inn --[ gm ]----------+------- tp,tn ------[ inductor 2 x 2 nH to vdd ] (off core)
   (cap_cmim, rppd bias)   |  [ tank ] MIM, varactors,   |
             vtune --------+  cross pair, Q trim <-------|--- q[5:0], en_q
                           |                             |
                           +--> [ core: preamp, L1 L2 L3 -- dp,dn --> dac_switch ] --> tp, tn
                                         ^ ck1, ck3                ^ isrc           --> dout, dclk
 clk_sin --[ clock_shaper ]-- ck1, ck3, clk_seq (fs/8)             |
 dac_sin --[ dac_source ] sine-driven sink, limited at Ipk -------+
 en -------[ bias ] constant-gm reference, start-up, bias_ok, vcm, ib_*
 en, bias_ok, clk_seq --[ sequencer ] --> en_gm, en_q, valid, stop
```

Ports, conventions, bias currents and the changes from the plan are in the architecture document (doc folder),
and each design failure met, with its cause and fix, in the design notes.

## Results

Run N is a clean-clone run of `.ci/run` at commit d2c1c49 with an empty HOME and nothing else running: both
configurations ended SIGNOFF OPEN and it exited 0, in 35.5 minutes on 8 cores and 244.4 CPU-minutes, over the aim
of 30 minutes and 180 CPU-minutes (signoff/pending, kresa-ci-budget). The core (comparator and DAC switches) is drawn and is simulated from its extraction in
signoff/core.toml. The loop and the other benches of signoff/kresa.toml simulate the core's schematic, which has
had no wire estimates since the drawing, because on the extraction a loop run costs two to three times the CPU
time. The drawn core is the product, and on its extraction the loop fails at three of the five corners (`make
loop-extracted`, runs ext1 to ext4 in sweeps/loop-extracted.md): at tt_1v20_27c dout crosses 17.2 to 57.4 ps from
a dclk rising edge, so no record can be read, and at both ss corners dclk stops and no bitstream comes out. The
rows below give both views where they differ. The other blocks are schematics with junction areas from the kit's
model defaults and estimated wire loads. The recorded trim (trim/trim.spice) is searched on the tank as the macro
loads it in signoff/kresa.toml, with the core's schematic; on the drawn core it leaves the tank 2.4 to 2.8 MHz
lower (run N). Open rows, with their reasons, are listed in signoff/pending.

| row | limit | figure | source, run | status |
|---|---|---|---|---|
| comparator_decision (row 1) | at least 250 mV, 40 samples at ss_1v08_m20c, extracted | -321.9 to -172.9 mV over 39 samples (decisions a period late), sample 11 no value; 237.6 to 342.6 mV on the schematic with 5 fF wire estimates | extracted core, run N; schematic, design notes (Bias reference) | open |
| loop_delay (project) | 0.76 to 0.84 T | 0.853 (tt), 0.841 (ss_1v08_m20c), 0.879 (ss_1v08_85c), 0.825 and 0.826 T (ff) | extracted core, run N | open |
| core DRC, LVS, extraction | zero errors, match | clean; core 9794.7 um2; planted layout fault caught by LVS | layout, run N | met |
| tank_centre | 2437 to 2447 MHz | 2441.9 to 2442.3 MHz | schematic, run N | met |
| tank_centre_drawn_core (project) | 2437 to 2447 MHz | 2439.1 to 2439.8 MHz with the recorded trim | extracted core, run N | met |
| tank_q | 40 to 120 | 49.3 to 50.9 (trim at Q 50) | schematic, run N | met |
| tank_q_drawn_core (project) | 40 to 120 | 48.3 to 50.2 with the recorded trim | extracted core, run N | met |
| tank_ringdown | at least 0 dB, 40 samples at ff_1v32_m20c | 23.8 to 31.8 dB | schematic, run N | met |
| tank_q_mismatch (project) | 40 to 120, 40 samples at tt_1v20_27c | 42.5 to 55.4 | schematic, run N | met |
| replica (row 3, -6 dBFS) | at least 25 dB | schematic: 18.24 (tt), 17.51 (ss_1v08_m20c), 17.75 (ff_1v32_m20c), 17.72 (ff_1v32_85c), fails at ss_1v08_85c (dout 7.1 ps from a dclk edge, no record); drawn core: 20.41 and 17.47 dB at the ff corners, fails at tt_1v20_27c (dout 27.2 ps from a dclk edge, no record) and at both ss corners (dclk stops, no bitstream) | schematic, run N; extracted core, run ext4 | open |
| bins 66, 67 at -6 dBFS | printed | -15.9 and -23.5 dBc (tt), -14.8 and -26.1 (ss_1v08_m20c), -15.5 and -22.9 (ff_1v32_m20c), -15.5 and -22.7 (ff_1v32_85c) | schematic, run N | |
| behavioural estimate, row 3 | | 22.1 to 22.4 dB at tt with the pulse measured in the loop (Q 49, 0.81 to 0.87 T); `make estimate` runs it per corner | behavioural loop on the figures of run E (clean-clone .ci/run at commit d7f4d80) | |
| function_typical (-10 dBFS, tt) | at least 25 dB | fails on the drawn core: dout crosses 17.2 to 57.4 ps from a dclk rising edge, so no record; 33.65 dB on the core's schematic | extracted core, runs ext1 to ext4; schematic, run N | open |
| wakeup | at most 150 ns | schematic: 86.9 (tt), 115.0 (ss_1v08_m20c), 77.2 and 76.3 (ff), fails at ss_1v08_85c (no record); drawn core: missed at ss_1v08_m20c, where the divider stops and valid never rises | schematic, run N; extracted core, runs ext1 and ext4 | open |
| startup | 0.99 to 1.01 | 1.000 at every corner | schematic, run N | met |
| active_power | at most 36 mW | 17.2 mW | schematic, run N | met |
| powerdown_current | at most 20 uA | 6.9 uA at ff_1v32_85c | schematic, run N | met |
| model_sndr, model_agreement | 32 dB, 1.5 dB | model not built | | open |
| sequencer rows | 0 failures, 0 unknown, routed, slack | bench around the model and flow not built; the reset fails: with en and bias_ok declared low from time zero the outputs stay unknown (Icarus bench by hand, signoff/pending); `make seqbench` passes 24 checks, from a falling edge of en | Icarus, run N | open |
| dac_pulse (project, dac_source bench) | at least 0.40 | 0.350 to 0.362 | schematic, run N | open |
| dac_history (project, dac_source bench) | -1 to 1% | 2.6 to 7.0% | schematic, run N | open |
| dac_dout_margin (project) | at least 61 ps | 118.4 to 145.3 ps on the core's schematic; on the drawn core a late decision moves dout as close as 17.2 ps to dclk's rising edge in the loop at tt_1v20_27c, so a flop clocked by dclk can take a wrong bit | schematic, run N; extracted core, runs ext1 to ext4 | met on the schematic |
| dac_pulse_loop (project) | at least 0.40 | 0.352 to 0.361 | schematic, run N | open |
| dac_history_loop (project) | at most 1% | 5.6 to 9.7% | schematic, run N | open |
| dac_late_switches (project) | 0 | 2 (tt), 14 (ss_1v08_m20c), 0 and 3 (ff); fails at ss_1v08_85c (no record) | schematic, run N | open |
| applied_level (project) | at most 0.5 dB | 0.04 to 0.32 dB; fails at ss_1v08_85c (no record) | schematic, run N | open |
| applied_level_typical (project) | at most 0.5 dB | 0.05 dB | schematic, run N | met |
| dac_switched (project) | at most 5% | 1.5 to 2.8% (tt, ff), 7.9% (ss_1v08_m20c); fails at ss_1v08_85c (no record) | schematic, run N | open |
| clock_quiet (project) | 0 edges | 0 where the record is read; fails at ss_1v08_85c (no record) | schematic, run N | open |
| feedback_sign (project) | at least 0.9 | 0.969 to 0.9995; the planted reversed-DAC fault is caught | schematic, run N | met |

The spectrum of the first cut's typical run at -10 dBFS (256 decisions, Hann) is doc/plots/spectrum_tt_m10dbfs.png,
and the drawn cells are doc/plots/CELL_layout.png. Each loop run took 11.0 to 15.4 CPU-minutes for 235 ns
(loop_minutes in run N); the comparator's 40 samples on the extraction and its five corners took most of the
core configuration's 14.3 minutes of simulation in run N. Noise is not in these figures: ngspice's devices
are silent in transient, and no `.noise` estimate has been made yet.

## Commands

The project needs the sign-off command `signoff`, installed on the chip machine, besides ngspice 45,
xschem, Icarus Verilog, Tcl with tcllib, Magic, KLayout's Python module (`$PYTHON_EXE`) and the IHP SG13G2 kit
under `$PDK_ROOT`. Only a run whose last
line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
signoff/pending, each row with its reason.

| command | what it does |
|---|---|
| `make loop` | the whole loop on transistors at typical (`CORNER=` another), with its spectrum plot in build/loop/ |
| `make check` | builds everything, runs the measurement tests (Python and Tcl) and the sequencer bench, then `signoff run` on each configuration in signoff/, and prints signoff/pending (`.ci/run` calls it) |
| `make trim` | the per-corner trim search (Q 50) on the tank as the macro loads it, with the core's schematic, which writes trim/trim.spice |
| `make estimate` | after `make check`, the behavioural loop with each corner's measured tank Q, loop delay and loop pulse, beside the transistor figure of row 3 |
| `make loop-extracted` | the trim and the whole loop on the drawn core's extraction at every corner (outside CI; 23 to 29 CPU-minutes a loop run in run ext1); results in build/extracted, recorded in sweeps/loop-extracted.md |
| `make crossed` | each block's shortest bench at the crossed corners (outside CI); results in build/crossed.log, recorded in sweeps/crossed-corners.md |
| `make layout` | each drawn cell's GDS in build/layout/ from its Magic script in layout/ (part of `make all`); `make layout-plots` redraws doc/plots/CELL_layout.png |

signoff/kresa.toml (kind models) holds the specification's rows on the schematic and the project's own rows;
signoff/core.toml (kind analog) holds the drawn core's DRC, LVS and extraction, and row 1 and the loop delay
on its extraction. In signoff/kresa.toml the core is its schematic: on the extraction, where every finger is
a device of its own, a loop run costs two to three times the CPU time, which CI's budget does not hold (six loop runs);
`-D core_layout=build/layout/core.gds` puts the extraction in, as `make loop-extracted` does. The loop bench is a Tcl command (scripts/loop_bench.tcl) around benches/loop.sp that finds
the DAC's steering pair in the netlist that runs, so that the same bench reads the schematic and the extraction.
scripts/gds_rppd.py and scripts/layout_png.py are Python, not Tcl, because they use KLayout's API, which has
no Tcl binding: the first adds the pSD and EXTBlock layers that Magic leaves off the rppd resistors, the second
draws the layout plots.
