# PICO's ki converges in 10 to 20 million cycles

From its reset value of 64, ki needed 8 to 20 million reference cycles (32 to 80 ms) in the stub runs to settle within a few codes, at kp_rate = 6, where ki moves one code per 4096 net updates. With a 1 MHz flicker corner it ends near 110 to 160, and at ss it meets its ceiling of 16 kp.

Cause: the lag-2 correlation of bb is only a few percent while ki is far from its zero, so the net update rate is small.

Fix: kp_rate = 4 (kp one code per 16 net updates, ki one code per 1024), which keeps ki 64 times slower than kp and settled the ss stub run in 6 million cycles with the same jitter (PICO 1.6 % above the grid's least, against 1.9 %). The model runs PICO for up to 24 million cycles and fails the run when it has not converged.
