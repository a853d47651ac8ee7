# The bandwidth row needs a kp ceiling, and the ceiling clamps the pull-in's kp

With the ring white FM of the noise budget at tt (4.4e-16 s^2/s, 1.3 ps a reference cycle) and the first tt block measurement, PICO took kp to 46 at the reset ceiling of 64 (loop gain 0.58) and the sampled loop to 37 MHz, against the 25 MHz row. With the stub white FM of 0.31 ps a cycle the reference floor held the gain near 0.4 and the row held, one or two codes under `kp_bw_limit`.

A ceiling code that holds the row also clamps the preset kp, which the loop uses for the pull-in after the gear, because `sairo_pico` clamps its preset into the limits. At the stub ss corner a ceiling (and preset) of 10 made lock from reset take up to 6.0 µs, with 5 of 40 starts not locked in 1500 cycles; a preset of 12 took 4.6 µs and one of 24 took 2.5 µs. With the budget's white FM at the stub ss corner, a ceiling of 34 held the bandwidth (19 MHz) and lock from reset took 2.87 µs, close to the 3 µs row.

Cause: after the gear 1 to 2 MHz of frequency error is left, and only a large P step (±1.8 MHz at kp = 64) holds the phase while ki = 64 removes it.

We also ran the other rule of the architecture, a guard that lets kp rise only while the lag-1 autocorrelation of bb is above 1/8 (up by 7/8 of a step, down by 9/8, kp_rate 4). With the budget's white FM it gave 25.5 MHz and PICO 10.6 % above the grid, and with the stub noise it took the gain down to 0.24 at ff (PICO 11.7 % above the grid). It fails the rows either way.

The ff noise with the stub ff blocks put the code for 25 MHz at 29, and a ceiling of 28, clamping the preset as the RTL does, made the worst lock from reset at ss 2.98 µs, against 2.44 µs with the ceiling at 64.

Fix: a ceiling code set from the model at the quietest corner with its measured noise and blocks (near 28 for now), and a change to `sairo_pico` so the ceiling bounds PICO's rises only: the preset is clamped to 1..127 alone and PICO's downward steps are free, so the pull-in keeps kp = 64 and PICO walks kp down to the ceiling. The logic port cannot run that rule yet, so lock from reset under it was not run; PICO moves kp at most 25 codes in the first 400 cycles after the gear at kp_rate 4.
