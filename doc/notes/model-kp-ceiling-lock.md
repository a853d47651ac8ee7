# A kp ceiling code slows lock from reset

PICO's converged kp sits one or two codes under the code where the linear loop reaches 25 MHz (kp_bw_limit), at every corner of the stub runs, so the bandwidth row needs a rule that holds with less noise. A ceiling code of 10, which holds the row at the stub ff corner, also clamps the preset kp that the loop uses after the gear. Lock from reset at ss then took up to 6.0 µs, and 5 of the 40 starts were not locked after 1500 cycles (stub parameters, `lock_figures` with the kp strap and the ceiling at 10). With the preset kp of 12 and the reset ceiling of 64 the worst start took 4.6 µs.

Cause: after the gear, the frequency left over is 1 to 2 MHz, and only a large P step (±1.8 MHz at kp = 64) holds the phase while ki = 64 removes it.

Fix: keep the preset kp and the ceiling at 64, and hold the bandwidth with a guard on PICO's kp step, which stops kp where the lag-1 autocorrelation of bb is 1/8 instead of zero, whatever the noise. Lock from reset is unchanged by it, because PICO moves kp one code in 16 or more net updates.
