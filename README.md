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

Figures on transistors come from the schematics (xschem leaves, SPICE above them, junction areas from
the kit's model defaults and estimated wire loads); nothing is drawn or extracted yet. Run A is
`signoff run signoff/kresa.toml` at commit 6fcbe3c; run B is `signoff sim signoff/kresa.toml loop`
at every corner at commit a82902f; run D is the clean-clone rehearsal of `.ci/run` at commit 9623475. Figures are worst over the corners run
unless a range is given. Open rows, with their reasons, are listed in signoff/pending.

| row | limit | figure | source, run | status |
|---|---|---|---|---|
| comparator_decision | at least 250 mV, 40 samples at ss_1v08_m20c | 342.5 to 417.5 mV over 38 samples; 2 samples stop at an operating point | schematic, run D | open |
| tank_centre | 2437 to 2447 MHz | 2441.2 to 2442.3 MHz | schematic, run A | met |
| tank_q | 40 to 120 | 48.6 to 50.4 | schematic, run A | met |
| tank_ringdown | at least 0 dB, 40 samples at ff_1v32_m20c | 16.2 to 34.3 dB | schematic, run A | met |
| replica (-6 dBFS) | at least 25 dB | 22.3 (tt), 21.5 (ff_1v32_m20c), 25.2 (ff_1v32_85c); no value at the ss corners | schematic, run B | open |
| function_typical (-10 dBFS, tt) | at least 25 dB | 36.3 dB | schematic, run B | met |
| wakeup | at most 150 ns | 86.3 (tt), 79.0 and 75.7 (ff); no value at the ss corners | schematic, run B | open |
| startup | 0.99 to 1.01 | 1.000 at every corner | schematic, run A | met |
| active_power | at most 36 mW | 17.6 mW | schematic, run B | met |
| powerdown_current | at most 20 uA | 5.8 uA at ff_1v32_85c | schematic, run A | met |
| model_sndr, model_agreement | 32 dB, 1.5 dB | model not built | | open |
| sequencer rows | 0 failures, 0 unknown, routed, slack | bench around the model and flow not built; `make seqbench` passes 24 checks | Icarus | open |
| dac_pulse (project) | at least 0.39 | 0.391 to 0.400 | schematic, run A | met |
| applied_level (project) | at most 0.5 dB | 0.05 to 0.85 dB; no value at the ss corners | schematic, run B | open |
| applied_level_typical (project) | at most 0.5 dB | 0.22 dB | schematic, run B | met |
| dac_switched (project) | at most 5% | 2.97 to 4.54%; no value at the ss corners | schematic, run B | open |
| clock_quiet (project) | 0 edges | 0 where measured; no value at the ss corners | schematic, run B | open |

The spectrum of the typical run at -10 dBFS (run B, 256 decisions, Hann) is doc/plots/spectrum_tt_m10dbfs.png.
Each loop run takes 13 to 14 minutes of one core for 235 ns; run A took 28.5 minutes and run D 23.3 minutes on 8 cores. Run D also read function_typical 36.3 dB, power-down 5.9 uA and ring-down 16.2 dB at worst.
Noise is not in these figures: ngspice's devices are silent in transient, and no `.noise` estimate has
been made yet.

## Commands

The project needs the sign-off command `signoff`, installed on the chip machine, besides ngspice 45,
xschem, Icarus Verilog, Tcl with tcllib and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last
line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
signoff/pending, each row with its reason.

| command | what it does |
|---|---|
| `make loop` | the whole loop on transistors at typical (`CORNER=` another), with its spectrum plot in build/loop/ |
| `make check` | builds everything, runs the measurement tests (Python and Tcl) and the sequencer bench, then `signoff run` on each configuration in signoff/, and prints signoff/pending (`.ci/run` calls it) |
| `make trim` | the per-corner trim search (Q 50), which writes trim/trim.spice |
| `make estimate` | after `make check`, the behavioural loop with each corner's measured tank Q, loop delay and loop pulse, beside the transistor figure of row 3 |
| `make crossed` | each block's shortest bench at the crossed corners (outside CI); results in build/crossed.log, recorded in sweeps/crossed-corners.md |

signoff/kresa.toml (kind models) holds the specification's rows on the schematic and the project's own rows;
signoff/core.toml (kind analog) holds row 1 and the loop delay on the core, which is not drawn yet, so its
schematic holds them.
