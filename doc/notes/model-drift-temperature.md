# Lock lost in the model's temperature ramps

In the model bench's drift case the loop locks at the corner's temperature and the DCO is then moved by the measured df/dT (about -2.4 MHz/K) over -40 to 125 °C and back in 200,000 cycles each way. The band is stepped by one near a rail of the integral word (15 steps at tt, 18 at ss) and no band search follows, but lock was lost once at tt and twice at ss, and never at ff, in the whole sign-off run.

A rerun of the tt ramp from 125 to -40 °C with the sign-off run's block and noise files showed the loss about 100 cycles after a band step down (word 24 to 139). The gear had ended, the edge error moved to -24 ps and back to -9 ps, and the sequencer then left the locked state for acquisition. The edge error stayed far inside the run length that sets loss of lock, so the loss most likely came from the count check of the lock state, but that was not traced.

Cause: not found yet. Fix: none yet. Next step: record which check clears lock in that run (run length or count) and compare the count window with the band step's timing, then decide between holding the count check for a set count after a band step and a change to the step itself. The row stays on the pending list.
