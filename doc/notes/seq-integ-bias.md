# Integral search left the DCO about 8 MHz high

One count of the integral search's 32-cycle window is 32 LSB (15.6 MHz), twice the last SAR step. The compare clears a bit on a count above 16N, and with the window's phase random that happens half the time at half a count (16 LSB) above the target. The SAR result therefore lay 0 to 16 LSB above the target, and handing over the middle of the last step added 8 more. In the logic bench every N started its gear 2.5 to 11.6 MHz high, and N = 12 locked in 784 cycles against 750.

Most of the gear's time goes into a spiral whose first crossing speed is set by the start error. In the behavioural model the divider's release leaves it 100 to 430 ps late (the switching delay, the counter's start and up to one DCO cycle). A trace of the bench's N = 12 case showed the gear swinging about 18 MHz past the target from 9.4 MHz and that phase, then losing only about 2 MHz a crossing to the P bank, since the integral path's one-cycle latency eats about half of the bank's 4 ps a cycle. At N = 12 the gear took 392 cycles and ended by its closure rule; no lock window restarted and the loss-of-lock run did not act.

The search now hands over the SAR result less 8 LSB, which centres the error on the target. Over eight noise seeds at each N in a copy of the logic bench's loop, the slowest lock went from 772 to 713 cycles, and the bench's N = 12 case from 784 to 694. A gear step of 2 LSB a cycle was also tried and made every N slower (up to 1266 cycles), because the faster ramp swings wider and the latency eats more of the damping, so the STEP and LOCKCFG reset values are unchanged.
