# Supply step loses lock in the model

A ±5 % supply step, applied at once to a loop locked at 4.0 GHz, lost lock in the loop model at tt, ss and ff, and each step was followed by a new band search. The runs used the stub parameters of `tests/cases/` with df/dvdd = 1.57 GHz/V (11 MHz per 1 % of supply, from the review of the first loop), so the step moves the DCO by 52 to 58 MHz.

Cause: the P path holds about ±0.3 MHz at PICO's gains and the gear removes at most one LSB (0.34 to 0.55 MHz) a cycle, so the edge difference walks hundreds of picoseconds before the integral path catches up, and the run-length rule sets loss of lock after 31 equal decisions. The step is also wider than the integral range left on either side of the centre code (about ±43 MHz at ss), so the word reaches its rail and the logic searches again.

Fix: the DCO's supply sensitivity must come down, since no setting of the logic holds a step of that size. Below about half the integral range (±20 MHz at ss) the loop reacquires from its own band after the loss of lock; holding lock itself needs the step within the P path's hold. The first block measurement at tt gave -0.52 GHz/V, about a third of the stub figure (26 MHz for 5 %), which reacquires without a search when the word sits near the centre.
