# Behavioural step case at kp 16

With the gear rules of the changed plan (kpen at 127 and one whole integral LSB a cycle until the spiral closes), the phase-step case of `make beh` stopped coming back at its old default gains, kp = 16 and ki = 4. After the 10 ps step the edge difference slewed back at 0.20 ps a cycle and took 31 cycles, against 0.67 ps a cycle expected from kp and the DCO's start offset, and the loss-of-lock detector restarted the gear at cycle 52 (plan tuning, 2 ps largest step, `tclsh tb/loop_beh.tcl`).

## Cause

The gear ends where the spiral closes, and that leaves the integral word anywhere within about one LSB of the frequency it should hold. One LSB is 0.5 MHz, or 0.5 ps of edge a reference cycle at 4 GHz. With kp = 16 the P path moves the edge only 0.42 ps a cycle, so it cannot hold what the gear leaves, and ki = 4 moves the frequency 0.12 ppm a cycle, so it needs hundreds of cycles to remove it. In the failing run the word ended one LSB high, the DCO ran 62.5 ppm fast in place of 62.5 ppm slow, and the slew after the step fell to the P step less the drift.

## Fix

The behavioural loop now takes the transistor loop's gains, kp = 64 and ki = 64, as its defaults. The same case comes back in 7 cycles at 1.56 ps a cycle (1.91 ps expected from kp and the offset) with a peak of -10.8 ps, and the gear ends at cycle 26 of the 50 ps lock case. The P step of kp must stay above the integral LSB in edge time, which is about kp = 20 with the plan's tuning and about 16 with a P unit of 0.031 ps a cycle (half the static figure at tt).
