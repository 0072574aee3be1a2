Design review
=============

The plan was reviewed twice before circuit work, by working concrete cases through it. The first round
is kept in the project's review table (doc/review.md, findings R1 to R12). This page keeps the cases of
the second round that held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The loop delay left out the preamplifier. L1 samples the preamplifier output, which shows the
       tank as it was about 40 ps (0.13 T) earlier, so with L3 opening at T/2 the tank-to-switching
       delay is about 0.93 T at typical and 0.98 T at ss_1v08_m20c, where the plan assumed 0.8 T. The
       behavioural loop (lossy tank at Q 50, ideal comparator, flat-topped raised-cosine pulse, the
       replica row's measure at -6 dBFS, 48 records; ``python3 scripts/ideal_loop.py --delay 0.8 0.83
       0.93 0.98``, an estimate, not the model) reads 29.9 dB mean and 27.0 dB worst at 0.80 T,
       29.6 and 26.4 dB at 0.83 T, 26.2 and 23.8 dB at 0.93 T, and 23.0 and 20.8 dB at 0.98 T, so the
       replica row (25 dB) fails at the budgeted delay.
     - High
     - L3 is clocked from ck3, which leads ck1 by about 40 ps (one CML buffer fewer in the clock
       shaper), so L3 opens about 40 ps before the middle of the period and the preamplifier's delay
       is taken back out of the loop. The budget from tank to DAC switching is 0.83 T, preamplifier
       included, with the corner spread of clock shaper, L3 and level shifter within +-0.1 T.
     - comparator bench prints the preamplifier delay and the switching instant after L1's edge at
       each corner; loop bench, replica row at every corner.
