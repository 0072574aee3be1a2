# DAC pulse history (rows dac_history and dac_history_loop)

The project rows: the pulse's fundamental after a change of decision over that after the same decision, minus
1, within -1 to 1% (design review R15), in the dac_source bench (dac_history) and in the loop (dac_history_loop).
The attempts on the isrc node that were made for the pulse's fundamental (doc/attempts/dac_pulse_loop.md) each
printed the history too; this file lists them for this row. All are schematic hand runs of the dac_source
bench's deck at tt_1v20_27c as that file describes (deck of `signoff sim signoff/kresa.toml dac_source` at commit
87f32a2, cells of ab4c0bf, one edit each, `python3 scripts/pulse.py FOLDER`). As built: 3.86%.

| attempt (section of dac_pulse_loop.md) | what was tried | history | fundamental per peak |
|---|---|---|---|
| 1 | a cascode under the steering pair, isrc a short node | 4.39% | 0.3174 |
| 2 | a 2 uA standing current from isrc | 4.12% | 0.3599 |
| 2 | the clear PMOS twice as wide | 3.15% | 0.3546 |
| 2 | an NMOS clear from vdd on the dump gate | 4.73% | 0.3515 |
| 3 | the pass device held out of triode (6 kohm divider, phase -35) | 2.27% | 0.3468 |
| 3 | the same with the gain restored | 2.80% | 0.3388 |
| 4 | dac_sin 10 and 20 degrees later | 3.39%, 3.13% | 0.3616, 0.3622 |
| 6 | the dump bias raised (drop 65 um, 55 um) | 3.28%, 2.74% | 0.3576, 0.3510 |

What the surroundings cost (section 5): with isrc's 10 fF wire estimate removed the history reads 1.51 to 2.62%
at the five corners (3.9, 6.6, 5.9, 2.4, 2.5% as built), with the steering gates also driven cleanly 1.62%, and
with the dump bias raised as well 0.92 to 1.25% (a scratch bench, not the cell in its place). So the history
comes from the same two causes as the pulse's shortfall: the on gate, L3's output, still moving for about
100 ps after a change, which isrc follows, and the charge that isrc's 0.25 V swing takes through the tank. No
attempt on the cell in its place reached 1%; the best is 2.27% (attempt 3), at a fundamental of 0.3468 that
misses the pulse row by more. The rows stay pending with the figures of the last whole run: dac_history 2.6 to
7.0% and dac_history_loop 4.2 to 8.7% (run H of the README's table).
