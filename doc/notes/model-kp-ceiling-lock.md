# A kp ceiling code slows lock from reset

PICO's converged kp sits one or two codes under the code where the linear loop reaches 25 MHz (`kp_bw_limit`) at every corner of the stub runs, so the bandwidth row needs a rule that also holds with less noise than the stub's. A ceiling code of 10, which holds the row at the stub ff corner, also clamps the preset kp that the loop uses after the gear. Lock from reset at ss then took up to 6.0 µs, and 5 of the 40 starts were not locked after 1500 cycles (stub parameters, ceiling and preset 10). With a preset of 12 and the reset ceiling of 64 the worst start took 4.6 µs, and with 24 it took 2.5 µs.

Cause: after the gear the frequency left over is 1 to 2 MHz, and only a large P step (±1.8 MHz at kp = 64) holds the phase while ki = 64 removes it.

We also ran the other rule of the architecture, a guard that lets kp rise only while the lag-1 autocorrelation of bb is above 1/8 (kp steps up by 7/8 and down by 9/8, kp_rate 4). With the stub noise, where the reference floor already holds PICO's loop gain near 0.4, the guard took the gain to 0.24 at ff, and PICO ended 11.7 % above the grid's least jitter there (Kp-only at 1 kHz 17 %), which fails both rows.

Fix: a ceiling that bounds PICO's rises only. The preset is not clamped by it, and PICO's downward steps are free, so the loop keeps kp = 64 through the pull-in and PICO walks kp down to its zero, never above the ceiling. In the model, a ceiling of 10 with kp_rate 4 at the stub ss corner gave PICO 0.9 % above the grid's least and 18.4 MHz. The logic port cannot run that rule yet, so lock from reset under it was not run; PICO moves kp by at most 25 codes in the first 400 cycles after the gear at kp_rate 4, and a preset of 24 already locked in 2.5 µs.
