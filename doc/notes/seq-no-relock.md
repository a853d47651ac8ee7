# No relock after a large frequency jump

After a 40 MHz drop at N = 16 loss of lock was flagged, but lock never came back. The word was not near a rail, so the sequencer restarted the gear from the same band, and a bang-bang gear cannot pull in much more than 25 to 30 MHz: the divider slips before the integral path has moved far, and the slips leave `bb` with no mean. The gear then timed out and started again.

The sequencer now starts band search when the frequency check shows an error the gear cannot pull in: a failing check while locked or in the lock window, or two failing checks of the same sign in a row during the gear. The sequencer cannot see the gear's timeout itself, so the lock window's first check stands in for it. A single failing check in the gear is not acted on, because the gear's first swing reaches about 15 MHz.

In the logic bench the -40 MHz jump now relocks in 581 cycles. The band search found band 30 again, which is the nearest band for the new frequency with the integral at mid-range (16 MHz away against 39 MHz for band 31), so the bench's "band moved" check for this jump still fails.
