# Behavioural loop started at the step run's cycle 0

The first comparison started the behavioural loop from reset with the step run's straps and set only its first edge difference after reset to the run's cycle 0. Over cycles 8 to 15 it differed from the transistor run by up to 4.47 ps against a start error of 8.44 ps, so `beh_step_err_pct` read 52.95 (tt, schematic, `signoff sim signoff/sairo.toml loop --corner tt`).

The two loops did not reach the step in the same state. The gear moves the integral word by one LSB a cycle on the decision of the cycle before, and it ends where the spiral closes. The decision at the strap-loading edge differs between the two loops (it is taken in reset with the divider in an arbitrary state), and so did the decisions over the next cycles. The transistor run's word stood at 164 at cycle 8, the behavioural loop's at 166. By the trim runs the loop is 0.66 MHz below 4.0 GHz at word 164 and 0.36 MHz above it at word 166, so the two loops met the step with about 1 ps a cycle of drift between them.

The behavioural loop is now brought to the run's state at cycle 8 (see the note on the phase-step agreement): its DCO is moved so that its frequency at its own word matches the run's at the run's word, and its reference edges from cycle 8 on are moved by the edge difference left there. On the same tt trace, run outside the bench with the block measurements of that run, the figure fell to 33.71 (0.25 ps largest step).
