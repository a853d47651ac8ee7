# Behavioural loop's gear at the step

In the whole sign-off run (schematic) the behavioural loop's phase-step response differed from the transistor step run by 53.1 % of the start error at tt and 77.8 % at ss, against the 20 % row. It came back at 3.5 to 4.8 ps a cycle at tt, where the transistors came back at 2.0 to 2.6, and at exactly 2.0 ps a cycle at ss, where they came back at 3.3 to 4.2.

## Cause

The two loops met the step in opposite gear states. At tt the run's gear ended at cycle 8 (P-bank mask 64 after it), while the behavioural loop's gear never ended and kept the mask at 127 and the word moving one LSB a cycle. At ss it was the other way round: the run's gear ran through cycle 15 with the mask at 127 and the word walking from 162 down to 158, while the behavioural gear ended at cycle 8. The P step and drift of the fit were right for the state each loop was in.

The gear ends when enough decisions in its window differ, so its end depends on the whole sequence of decisions from reset. The old follow matched only the first edge difference, and the decision at the strap-loading edge, taken in reset, already differed (0 in the behavioural loop, 1 in both transistor runs). The behavioural words at cycle 8 were 168 and 166 against the runs' 164 and 162.

With the gear fixed, a second error showed. Fed the run's own decisions, the behavioural loop drifted away from the run over cycles 0 to 8, by 1.9 ps at tt and 5.1 ps at ss. The loop's frequency at the start word from the trim runs was 0.22 MHz (tt) and 0.64 MHz (ss) lower than the run's own over those cycles. The decisions in those cycles are balanced between the two levels, so an error of the P unit does not enter this figure.

## Fix

`beh::follow` now replays the run's decisions into bbq up to cycle 7 (a selector in the deck, `beh::write_replay`), with the strap-loading decision read from the run's word at cycle 0, and checks that the word and P-bank mask at cycle 8 are the run's. It sets the DCO's frequency so that the edge difference moves from cycle 0 to cycle 8 as the run's did, starting from the trim's frequency. The divider edges are now taken from the interpolated ph0 crossings, and the reference edges are written to 1 fs in place of six digits.

All figures below are from the whole sign-off run's tt and ss loop folders (blocks.json, start.json and the step trace), run outside the bench with its procs, `tclsh tb/loop_beh.tcl follow FOLDER INTEG`, two runs side by side at one thread each.

| attempt | tt | ss |
|---|---|---|
| bench as in the whole run (reproduced) | 53.08 | 77.82 |
| decisions replayed, frequency from the trim | 24.62 | 42.79 |
| and frequency from cycles 0 to 8, probed divider edges | 3.00 | 8.67 |
| and divider edges from ph0 | 2.24 | 8.08 |

What is left at ss is a return 0.1 to 0.2 ps a cycle slower than the run's, which fits a P step about 3 % under the run's at the mask of 127. The P unit is still the block measurement.

The behavioural settling run with the fitted blocks (outside the bench, as `beh_lock_err_ps`) gave 4.10 ps at tt and 3.18 ps at ss, against 3.75 and 3.08 in the whole run, with bb taking both values in each half of the window. The change is in the divider edges' grid.

The step run and `beh::follow` were later dropped, when both agreement rows moved to the transistor lock run (see the note on loop agreement on the lock run).
