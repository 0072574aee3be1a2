# Review table

One line for each finding of the plan's design review, with the test or run that shows it and its
result in the project now. Figures are from the schematic on transistors unless a line says otherwise.
Runs A, B and D are those of the README's table of results; other figures name their command.

| finding | test or run | result now |
|---|---|---|
| R1 plain raised-cosine pulse too weak for -6 dBFS | dac_source bench prints the pulse's fundamental at fc per peak (project row dac_pulse, at least 0.39, every corner); loop bench rows replica (-6 dBFS) and function_typical (-10 dBFS) | Met on the schematic at every corner in run A: 0.391 (ss_1v08_m20c) to 0.400 (ff_1v32_85c) after the DAC source became a pair with its tail at Ipk and an isrc recharge (doc/attempts/dac_pulse.md); the loop rows are in the README's table |
| R2 applied dBFS drifts with the corner | loop bench prints loop.applied_dbfs from the transconductor's current at 2.450 GHz over the DAC peak in the same run; project rows applied_level and applied_level_typical hold it within 0.5 dB of the level asked | the loop bench prints applied_dbfs from the same run: -6.31 dBFS asked -6 at tt_1v20_27c, -6.05 at ff_1v32_m20c, -6.85 at ff_1v32_85c (0.85 dB, open), -10.22 asked -10 at tt_1v20_27c (run B in the README); no value at the ss corners |
| R3 one dac_sin phase cannot fit every corner | make trim records dac_phase per corner (trim/trim.spice); the trim bench and the loop bench print the sink current at the switching instant, switched_pct (project row dac_switched, at most 5%) | make trim recorded dac_phase 197.5 to 206.7 degrees; the trim bench's check run (make trim at commit 02528a8) read 1.2 to 5.0% of Ipk at the switching instant (ff_1v32_85c 4.95%); the loop's figure is in the README's table |
| R4 replica figure passes a ++-- loop | loop post fits 806.0 and 814.0 MHz by least squares and leaves replica_db void when the 814 MHz line is within 6 dB; tests/test_loop_post.py (Guard) with a ++-- stream and a clean tone | the guard's tests pass (a ++-- stream is voided, a clean 806 MHz tone is not); the loop runs read the 814 MHz line about 30 dB under the replica; the planted fault reversing the DAC polarity is not built yet (signoff/pending) |
| R5 comparator bench can pass without a decision change | comparator bench: offset search with ramps, each measured period after a period of the opposite sign (offset -+ 20 mV), time from L1's clock crossing; tests/test_comparator_bench.py | the bench runs as described, one ngspice session a sample with alterparam and reset; its tests pass; in run A 12 of 40 samples stopped at an operating point; with a 1 Tohm node shunt 2 of 40 still do in run D (samples 25 and 34), and the other 38 read 342.5 to 417.5 mV, so the row stays open (doc/design-notes.md, Integration) |
| R6 decision path tight at ss_1v08_m20c | comparator bench prints the preamplifier, L3 and level-shifter delays and the switching instant; row comparator_decision (40 samples) | measured at typical with the clock shaper's clocks (signoff sim comparator, no samples): preamplifier 112 ps, L3 42 ps, switch gates crossing 154 ps after L1's edge; at ss_1v08_m20c 126, 55 and 161 ps, decision 373 mV at 307 ps; the level shifter was taken out of the loop path (doc/architecture.md, changes from the plan) |
| R7 start-up and wake-up figures only relative | startup bench prints iref_ratio (90 to 110%) and startup_leg_pct (under 1%) and voids ibias_ratio otherwise, ramps of 1 us and 1 ms; loop post voids ready_ns unless both tails reach 90% of their design currents and valid rises after they settle; tests/test_startup_measure.py, tests/test_loop_post.py (Ready, TailDesigns) | startup bench at every corner in run A: iref_ratio 1.002 to 1.007, start-up leg 0.02 to 0.30% of the reference, ibias_ratio 1.000 (row met; iref_ratio compares with a per-corner design table taken from the design's own wake-up runs, so it catches a dead reference or a leg left on, not a shift of every corner); the loop's voiding rules are covered by the named tests, and ready_ns is in the README's table |
| R8 no sequencer reset on a supply ramp with en high | reset = not en or not bias_ok through a two-stage synchroniser; tb/sequencer_tb.sv cases with bias_ok late and dropping, and the reset test on unknown outputs (make seqbench) | make seqbench: 24 passed, 0 failed, failures = 0, unknown_outputs = 0 (Icarus); the bench around the model is pending |
| R9 dout had no capture point | dclk from the clock that closes L3 through a converter matched to dout's; loop post samples dout at dclk's rising edges and fails on a crossing within 0.2 T; tests/test_loop_post.py (Sampler) | dout is retimed by a flip-flop and dclk goes through a replica of its delay; the loop runs read dout 77 to 126 ps from dclk's rising edges at tt and the ff corners; at ss_1v08_85c dout still crossed 5.6 ps from an edge, and at ss_1v08_m20c dclk did not toggle (open, signoff/pending) |
| R10 CI over 30 minutes | loop and wake-up in one run per corner, sequencer by d_cosim; loop post prints loop_minutes; CI log | the first whole run of every bench took 28.5 minutes on 8 cores and the clean-clone run of .ci/run (run D) 23.3 minutes (comparator 40 samples, ring-down 40 samples, six loop runs); loop_minutes reads 13.3 to 14.0 a corner |
| R11 divided clock lands on the band centre | sequencer stops the divider once valid is high; loop post prints clk_seq_edges_after_valid (project row clock_quiet, 0) | clk_seq_edges_after_valid = 0 at tt and both ff corners (run B); the divider stops with stop and restarts after en in the clock shaper's own bench |
| R12 Q trim step too coarse | tank bench prints Q at the codes either side of the trim (q_below, q_above) | Q at the trimmed code and either side, tank bench in run A: tt 47.2 / 49.2 / 51.3, ss_1v08_m20c 49.0 / 50.2 / 51.5, ss_1v08_85c 48.4 / 49.9 / 51.4, ff_1v32_m20c 47.7 / 50.4 / 53.4, ff_1v32_85c 45.8 / 48.6 / 51.8 (10 uA steps on a 300 uA base) |
