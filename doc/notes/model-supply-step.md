# Supply step loses lock in the model

A ±5 % supply step, applied at once to a loop locked at 4.0 GHz, lost lock in the loop model in every run. With the stub parameters of `tests/cases/` (df/dvdd = 1.57 GHz/V, 11 MHz per 1 % of supply from the review of the first loop) the step moves the DCO by 52 to 58 MHz, the word runs into its rail and the logic searches the band again, at tt, ss and ff. With the first block measurements each step also lost lock, and the gear pulled in again from the same band with no new search: at tt (df/dvdd = -0.52 GHz/V, an 18 MHz step) within about 350 cycles, and at ss (+0.23 GHz/V, 7.6 MHz, with the tt noise) within about 200.

Cause: at the moment of the step the P path holds about ±1.6 MHz (kp near 54, still on its way down from the preset) and ±0.3 MHz once PICO has settled, and ki = 64 slews the word 7.5 kHz a cycle. The edge difference walks several hundred picoseconds and the run-length rule sets loss of lock after `lol_run` equal decisions (31 in these runs; the reset value is now 63). A step wider than the integral range left beside the word (about ±43 MHz at ss) also forces a search.

Fix: the DCO's supply sensitivity has to come down, because no setting of the logic holds a step of this size. Below about half the integral range the loop reacquires from its own band, as at tt. Holding lock through the step needs it within roughly 1 MHz, about 30 MHz/V, which asks for a DAC (and bias) with far better supply rejection than the measured cells. The model reports the case as `drift_lock_lost` and `drift_band_searches`.
