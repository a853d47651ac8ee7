# Lock blind to large frequency errors

Loss of lock was judged from run lengths of `bb` alone. A run reaches `lol_run` (31) only while the divider slips less than half a period in that many cycles, which at N = 16 holds below about 62 MHz of error. In the logic bench an 80 MHz drop left lock set with the DCO 80 MHz off, and with the P path of the wrong sign the loop settled 85 MHz off with lock set.

We added a frequency check on the ripple count. After the hand-over the prescaler gives exactly M cycles a reference cycle in lock, so a 32-cycle count is 32M within one count, and a count further off fails. Checks run back to back in acquisition, the lock window and lock, lock is set only after a check in the window has passed, and a failing check while locked clears lock and sets `lol`. The rules are in the note on the start-up sequencer.

With the check, the logic bench's -80 MHz jump flags loss of lock and relocks in 593 cycles, and the wrong-sign case keeps lock clear over all 2000 observed edges.
