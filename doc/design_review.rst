Design review
=============

The plan was reviewed before circuit work in two rounds, by working concrete cases through it. The first
round (R1 to R12) read the specification and the plan; the second (R13 to R20) read the first transistor
cut, the clean-clone run of ``.ci/run`` at commit 9331127 and the changed plan, and a further case (S1)
came from a second reading of the plan; S2 came from a check of the trim in the macro. Each case below
names the test or run that covers it and its result now. Figures are from the schematic on transistors; the runs are named in the README's table of
results (run E is the clean-clone run of ``.ci/run`` that closes this round).

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - Case
     - Failing case
     - Severity
     - Fix, and the test or run that covers it
     - Result now
   * - R1
     - A plain raised-cosine pulse feeds back at most 0.485 Ipk at fc for a +-1 pattern, less than a
       -6 dBFS tone (0.5 Ipk).
     - High
     - Sink current driven toward 2 Ipk and limited at Ipk (flat top, raised-cosine feet). The
       dac_source bench prints the fundamental at fc per peak, now in the loop's conditions (project
       row dac_pulse, at least 0.40); the loop bench prints the same from the loop's own sink current
       (dac_pulse_loop, at least 0.40).
     - Open. The pulse reads 0.351 to 0.363 in the dac_source bench and 0.368 in the loop at
       tt_1v20_27c; see R14.
   * - R2
     - The applied dBFS drifts with the corner when full scale is estimated.
     - High
     - Ipk from a reference current; the loop bench sets the source from the corner's measured Gm and
       Ipk and prints the level it applied (applied_level, within 0.5 dB).
     - See the README's table (run E).
   * - R3
     - One dac_sin phase cannot put the current minimum at a switching instant that moves with the
       corner.
     - Medium
     - dac_sin phase per corner in the trim; the loop bench prints the current at the nominal
       switching instant (dac_switched, under 5% of Ipk).
     - make trim records the phase at every corner, read with the switch drains on the inductor and a
       ++-- decision pattern; the loop's figure is in the README's table.
   * - R4
     - The replica figure passes a loop locked into ++-- (reversed polarity, or a tank oscillating at fc).
     - High
     - The loop post fits 806 and 814 MHz and voids the replica when the 814 MHz line is within 6 dB;
       the polarity bench (feedback_sign) and the planted fault that crosses the switch drains.
     - The guard's tests pass; the polarity bench reads 0.997 at tt_1v20_27c and the planted fault is
       caught by it (run E).
   * - R5
     - The comparator bench can pass without the decision ever changing.
     - High
     - Each measured period follows a period of the opposite sign; time from L1's edge; tests in
       tests/test_comparator_bench.py.
     - The bench runs one transient a sample from power-down, with no operating point after a reset;
       every sample converges (run E).
   * - R6
     - The decision path is tight at ss_1v08_m20c.
     - High
     - The comparator bench prints each stage's delay and the switching instant; row
       comparator_decision over 40 samples.
     - See the README's table (run E), on the schematic until the core is drawn.
   * - R7
     - Start-up and wake-up figures were only relative, so a dead reference or a current that never turns
       on could pass.
     - Medium
     - Absolute checks in the startup bench (reference 90 to 110% of design, start-up leg under 1%) and
       in the loop's wake-up figure.
     - Met at every corner (run E); the voiding rules are covered by tests/test_startup_measure.py and
       tests/test_loop_post.py.
   * - R8
     - The sequencer had no reset on a supply ramp with en high.
     - High
     - reset = not en or not bias_ok through a two-stage synchroniser; make seqbench.
     - make seqbench: 24 passed, from a falling edge of en; with en and bias_ok low from time zero the
       outputs stay unknown (sequencer_reset in signoff/pending).
   * - R9
     - dout had no defined capture point.
     - Medium
     - dclk from the clock converter through a copy of the retiming flop's delay; the loop samples dout at
       dclk and fails on a crossing within 0.2 T; the dac_source bench prints the margin (dac_dout_margin,
       at least 61 ps).
     - dac_source bench: 97.5 to 127.8 ps over the corners; the clock converter now reaches full swing at
       ss_1v08_m20c.
   * - R10
     - CI broke 30 minutes.
     - Medium
     - Loop and wake-up in one run, sequencer by d_cosim; each bench prints its CPU time.
     - See R19.
   * - R11
     - The divided clock lands on the band centre.
     - Medium
     - The divider stops once valid is high; the loop prints clk_seq edges after valid (clock_quiet).
     - See the README's table (run E).
   * - R12
     - The Q trim step was too coarse near ff.
     - Low
     - A 300 uA base and 10 uA steps; the tank bench prints Q at the codes either side of the trim.
     - Q either side of the trim stays inside 40 to 120 at every corner (make trim, README).
   * - R13
     - Row 3's floor is the loop's third-order product, 7 dB above the behavioural loop's at the same Q
       and delay.
     - High
     - The loop prints bins 66 and 67; ``make estimate`` runs the behavioural loop with each corner's
       measured Q, loop delay and loop pulse.
     - The transistor loop at tt_1v20_27c (22.3 dB with a 0.366 pulse) stands where the behavioural loop
       stands with that measured pulse (22.1 to 22.4 dB at Q 49 and 0.81 to 0.87 T): the gap is the
       pulse. Per corner: README.
   * - R14
     - The DAC pulse is weaker in the loop than in its block bench.
     - High
     - The dac_source bench now drives the steering pair from L3 and loads it with the inductor, so it
       reads what the loop reads; project rows dac_pulse and dac_pulse_loop, at least 0.40.
     - Open after the attempts in doc/attempts/dac_pulse_loop.md: the isrc node swings 0.25 V and its
       capacitance (10 fF of estimated wire among it) lags the edges, and L3's high output moves 40 mV
       on the top. Best 0.351 to 0.363 (dac_source bench), 0.368 in the loop at tt_1v20_27c.
   * - R15
     - The pulse depends on the previous decision.
     - High
     - Project rows dac_history (dac_source bench) and dac_history_loop (loop), at most 1%.
     - Open: 2.4 to 6.6% in the dac_source bench, 3.5% in the loop at tt_1v20_27c. The new on gate
       still rises for about 100 ps after a change and moves isrc with it.
   * - R16
     - A late decision switches the DAC mid-pulse.
     - High
     - L3 opens 4 to 11 ps after L2 holds, so a firm decision switches at one instant; the loop counts
       crossings with more than 10% of Ipk flowing (dac_late_switches, 0).
     - See the README's table (run E).
   * - R17
     - The loop delay was measured with a 2 mV step, which overstates it.
     - High
     - A sine mode of the comparator bench at the loop's own tank amplitude (project row loop_delay,
       0.76 to 0.84 T); L3's opening moves with ck3's edge rate through a skew resistor, so it tracks
       the corner.
     - See the README's table (run E).
   * - R18
     - Two preamplifier stages can cost row 1 its margin.
     - High
     - Two resistor-loaded stages, about 0.85 V into L1; the bench prints the preamplifier's output at
       L1's edge.
     - Row 1 over 40 samples at ss_1v08_m20c in the README's table (run E).
   * - R19
     - The CI budget was broken: 50 minutes and 377 CPU-minutes.
     - High
     - Comparator bench one transient a sample with short searches; dac_source bench 40 ns from the
       operating point; loop at reltol 1e-3 and 5 ps steps; faults aimed at the polarity bench.
     - See the README (run E): wall time and CPU-minutes.
   * - R20
     - Drawn as separate leaves, the comparator would lose its inner wiring.
     - Medium
     - The comparator and the DAC switches are one cell, core (spice/core.spice), held by
       signoff/core.toml.
     - The core is listed with an empty layout key; it is not drawn yet (signoff/pending).
   * - S1
     - The loop delay left out the preamplifier: with L3 opening at T/2 the delay from tank to switching
       was about 0.93 T at typical, where the plan assumed 0.8 T.
     - High
     - Budget 0.80 T from tank to switching, preamplifier included (see R17).
     - As R17.
   * - S2
     - The trim's tank bench lacked the macro's wire loads and latches: the macro's tank centred 20 MHz low.
     - High
     - Tank decks load tp and tn as the macro does; trim searched again.
     - Drawn core, extracted: 2439.1 to 2439.8 MHz.
