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

Figures on transistors come from the schematics (xschem leaves, SPICE above them, junction areas from the kit's
model defaults and estimated wire loads); nothing is drawn or extracted yet. Run E is a clean-clone run of
`.ci/run` at commit d7f4d80 (30.5 minutes on 8 cores, 166.7 CPU-minutes); it ended SIGNOFF FAIL on one item of
signoff/core.toml (row 1's schematic in sample 12), which commit a0872e6 lists in signoff/pending, and run F is
`signoff run signoff/core.toml` on a clean clone at a0872e6, which reads the same figures and ends SIGNOFF OPEN.
signoff/kresa.toml ended SIGNOFF OPEN in run E. Open rows, with their reasons, are listed in signoff/pending.

| row | limit | figure | source, run | status |
|---|---|---|---|---|
| comparator_decision (row 1) | at least 250 mV, 40 samples at ss_1v08_m20c, extracted | 237.6 to 342.6 mV; sample 40 alone under 250 (run F before the bias core's eight units: 213.4 to 351.3, sample 12) | schematic, signoff sim (design notes, Bias reference: mismatch of the core) | open: not drawn; one sample missed |
| loop_delay (project) | 0.76 to 0.84 T | 0.771 (ss_1v08_m20c) to 0.811 T (ss_1v08_85c) | schematic, run F | met on the schematic; core not drawn |
| tank_centre | 2437 to 2447 MHz | 2441.6 to 2442.3 MHz | schematic, run E | met |
| tank_q | 40 to 120 | 49.4 to 50.9 (trim at Q 50) | schematic, run E | met |
| tank_ringdown | at least 0 dB, 40 samples at ff_1v32_m20c | 20.3 to 34.7 dB | schematic, run E | met |
| tank_q_mismatch (project) | 40 to 120, 40 samples at tt_1v20_27c | 42.5 to 55.6 (run E before the bias core's eight units: 39.2 to 64.5) | schematic, signoff sim (design notes, Bias reference: mismatch of the core) | met |
| replica (row 3, -6 dBFS) | at least 25 dB | 21.1 (tt), 21.1 (ff_1v32_m20c), 21.9 (ff_1v32_85c), 25.2 (ss_1v08_m20c, at an applied level 1.3 dB low); no record at ss_1v08_85c | schematic, run E | open |
| bins 66, 67 at -6 dBFS | printed | -18.8 and -26.5 dBc (tt), -18.6 and -27.7 (ff_1v32_m20c), -19.5 and -27.8 (ff_1v32_85c) | schematic, run E | |
| behavioural estimate, row 3 | | 22.1 to 22.4 dB at tt with the pulse measured in the loop (Q 49, 0.81 to 0.87 T); `make estimate` runs it per corner | behavioural loop | |
| function_typical (-10 dBFS, tt) | at least 25 dB | 31.2 dB | schematic, run E | met |
| wakeup | at most 150 ns | 89.1 (tt), 80.9 and 74.2 (ff); void at ss_1v08_m20c (transconductor tail 10% short of its design), no record at ss_1v08_85c | schematic, run E | open |
| startup | 0.99 to 1.01 | 1.000 at every corner | schematic, run E | met |
| active_power | at most 36 mW | 16.5 mW | schematic, run E | met |
| powerdown_current | at most 20 uA | 6.1 uA at ff_1v32_85c | schematic, run E | met |
| model_sndr, model_agreement | 32 dB, 1.5 dB | model not built | | open |
| sequencer rows | 0 failures, 0 unknown, routed, slack | bench around the model and flow not built; `make seqbench` passes 24 checks | Icarus, run E | open |
| dac_pulse (project, dac_source bench) | at least 0.40 | 0.351 to 0.362 | schematic, run E | open |
| dac_history (project, dac_source bench) | -1 to 1% | 2.6 to 7.0% | schematic, run E | open |
| dac_dout_margin (project) | at least 61 ps | 85.0 to 126.7 ps | schematic, run E | met |
| dac_pulse_loop (project) | at least 0.40 | 0.363 to 0.371 (0.349 at ss_1v08_m20c) | schematic, run E | open |
| dac_history_loop (project) | at most 1% | 4.8 to 8.8% | schematic, run E | open |
| dac_late_switches (project) | 0 | 4 (tt), 0 and 1 (ff), 26 (ss_1v08_m20c) | schematic, run E | open |
| applied_level (project) | at most 0.5 dB | 0.07 to 0.31 dB (tt, ff); 1.26 dB at ss_1v08_m20c | schematic, run E | open |
| applied_level_typical (project) | at most 0.5 dB | 0.20 dB | schematic, run E | met |
| dac_switched (project) | at most 5% | 1.6 to 2.9% (tt, ff); 10.7% at ss_1v08_m20c | schematic, run E | open |
| clock_quiet (project) | 0 edges | 0 where the record is read | schematic, run E | open at ss_1v08_85c |
| feedback_sign (project) | at least 0.9 | 0.969 to 0.9996; the planted reversed-DAC fault is caught | schematic, run E | met |

The spectrum of the first cut's typical run at -10 dBFS (256 decisions, Hann) is doc/plots/spectrum_tt_m10dbfs.png.
Each loop run takes 12 to 20 CPU-minutes for 235 ns (loop_minutes, with every core busy); the comparator's 40
samples and five corners took 49 CPU-minutes in run F. Noise is not in these figures: ngspice's devices are
silent in transient, and no `.noise` estimate has been made yet.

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
| `make trim` | the per-corner trim search (Q 50), which writes trim/trim.spice |
| `make estimate` | after `make check`, the behavioural loop with each corner's measured tank Q, loop delay and loop pulse, beside the transistor figure of row 3 |
| `make crossed` | each block's shortest bench at the crossed corners (outside CI); results in build/crossed.log, recorded in sweeps/crossed-corners.md |
| `make layout` | each drawn cell's GDS in build/layout/ from its Magic script in layout/ (part of `make all`); `make layout-plots` redraws doc/plots/CELL_layout.png |

signoff/kresa.toml (kind models) holds the specification's rows on the schematic and the project's own rows;
signoff/core.toml (kind analog) holds row 1 and the loop delay on the core, which is not drawn yet, so its
schematic holds them.
