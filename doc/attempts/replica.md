# Row 3: the replica at -6 dBFS

Row 3 asks the 806 MHz replica 25 dB above the mean of bins 61 to 67 outside the tone, at every corner, on
transistors, with a -6 dBFS tone at 2.450 GHz. All figures are schematic, from the loop bench (`signoff sim
signoff/kresa.toml loop`), read by scripts/loop_post.py; one record of 256 decisions each, whose replica figure
scatters by about 0.6 dB between runs that differ only numerically (design notes, Loop bench).

## 1. First transistor cut

Clean-clone run of `.ci/run` at commit 9331127: 22.3 dB at tt_1v20_27c, 21.5 dB at ff_1v32_m20c, 25.2 dB at
ff_1v32_85c, no record at the ss corners (dclk did not toggle at ss_1v08_m20c, dout crossed 5.6 ps from dclk at
ss_1v08_85c). Bin 66 (the folded third harmonic) read -19.6 dBc at tt_1v20_27c. The pulse measured in the loop
read 0.366 fundamental per peak (run at commit 2c160e2, same circuit). The behavioural loop with that measured
pulse, Q 49 and 0.81 to 0.87 T reads 22.1 to 22.4 dB: the pulse accounts for the whole gap to the plan's 30 dB.

## 2. DAC source and switch in the loop's conditions

The dac_source bench made to drive and load the pulse as the loop does, and the cells changed by what it showed
(the inverter load and dump divider, two fingers for the pass and dump devices, the clock converter); the dac_sin
phase at tt_1v20_27c trimmed again with the switch drains on the inductor (202.5 degrees). Loop at tt_1v20_27c
(cells of commit ab4c0bf merged at 5e66b3b's loop bench, run build/try/loop_tt2): 22.96 dB, pulse 0.368, history
3.5%, switched current 2.4%, no late switching; -10 dBFS 32.98 dB.

## 3. Two-stage preamplifier, loop delay 0.80 T, tank trimmed to Q 44 and to Q 50

Comparator of commit 2d12e34 (loop delay 0.77 to 0.81 T from the comparator bench's sine mode), the tank's
matched tail, the trim rerun at every corner at Q 44 and Q 50 (commit 3839367, runs build/loop44 and
build/loop50). At Q 44: 21.41 dB at ff_1v32_85c and 21.69 dB at ff_1v32_m20c (pulse 0.371 and 0.364, history 4.8
and 8.1%); at tt_1v20_27c and both ss corners no record, because dout now crossed within 20 ps of dclk (the
decision reaches dac_switch's retiming flop 40 to 50 ps later than before); -10 dBFS at tt_1v20_27c 27.91 dB with
12 late switchings. At Q 50, tt_1v20_27c: 21.71 dB (pulse 0.363, history 7.3%, 3 late switchings). Q 44 and Q 50
do not differ by more than a record's scatter while the pulse stays near 0.37.

## 4. dout's flop on ck1's falling edge

dac_switch's clock pins take ck1 crossed in the core, so the retiming flop samples half a period later (run
build/loopE: the cells as committed in 703e40b, with the Q 44 trim of 3839367): 22.13 dB at tt_1v20_27c (bin 66 -20.1 dBc, pulse 0.363,
history 7.0%), 21.57 dB at ff_1v32_m20c (0.364, 8.1%), 19.63 dB at ff_1v32_85c (0.371, 4.4%); -10 dBFS at
tt_1v20_27c 31.70 dB. At the ss corners dout's crossings still came within 57 ps of a dclk edge, so no record.
The clean-clone run of `.ci/run` at the Q 50 trim (run E) is in the README's table of results.

## 5. The tank centred in the macro

Not an attempt at the row: the trim was searched again on the tank as the macro loads it (design notes, "Tank
centre in the macro"), which moved the tank about 20 MHz up to 2442 MHz in every loop run. Bins 66 and 67 (840 and
852 MHz) had sat in the tank's noise notch and now rise, so the row falls: 18.24 dB at tt_1v20_27c, 17.51 at
ss_1v08_m20c, 17.75 at ff_1v32_m20c and 17.72 at ff_1v32_85c, bin 66 at -14.8 to -15.9 dBc, no record at
ss_1v08_85c (dout 7.1 ps from a dclk edge); -10 dBFS at tt_1v20_27c 33.65 dB (schematic, run N in the README). On
the drawn core with its own trim the ff corners read 20.41 and 17.47 dB (run ext4, sweeps/loop-extracted.md).

## Where it stands

Best figure 25.2 dB at ff_1v32_85c in the first cut, 22 to 23 dB at tt_1v20_27c in attempts 1 to 4, all with the
tank about 20 MHz low; with the tank centred, 17.5 to 18.2 dB at the four corners with a record. The row follows
the pulse's fundamental in the loop (0.36 to 0.37 against the plan's 0.407), which the DAC's own attempts
(doc/attempts/dac_pulse_loop.md) have not raised: the isrc node's swing and capacitance, and L3's output moving on
the pulse's top, are what hold it.
