# PICO's ki converges in tens of millions of cycles

From its reset value of 64, ki needed 8 to 20 million reference cycles (32 to 80 ms) to settle in the stub runs, at kp_rate = 6, where ki moves one code per 4096 net updates. With the first measured block and noise files at tt and ss it had reached only 181 to 183 after 24 million cycles and was still climbing, so PICO's converged point was not reached and the model run failed.

Cause: the lag-2 correlation of bb is only a few percent while ki is far from its zero, so the net update rate is small, and with the measured ring noise the zero lies near ki's own ceiling of 16 kp (above 500).

Fix: kp_rate = 4 (kp one code per 16 net updates, ki one code per 1024), which keeps ki 64 times slower than kp. With the measured files and the kp ceiling at 34, PICO then converged in 7 to 9 million cycles (ki 529, PICO 1.2 to 2.7 % above the grid's least), and at the stub ss corner in 6 million cycles (1.6 %). The model runs PICO for up to 24 million cycles and fails the run when it has not converged.
