# The kp ceiling costs more jitter than the PICO row allows

The first version of the loop model held the gain grid of the PICO row to kp codes at or under the ceiling. The logic can hold any kp from 1 to 127 in track mode, because a preset is no longer clamped by the ceiling, so the grid now spans every kp with ki under its ceiling relative to kp.

With the DCO's white FM from the noise budget (4.5e-16 s^2/s at tt, about 1.3 ps a reference cycle) the least jitter of that grid lies near kp = 54 and ki = 1, at about 35 MHz of bandwidth. PICO stops at the ceiling of 29 that holds the 25 MHz row, and its jitter is 23.3 % (tt), 23.1 % (ss) and 14.8 % (ff) above that least value. Kp-only calibration stops at the same ceiling and is 17.0 % and 17.5 % above it at tt and ss (model bench runs at each corner, schematic block and noise measurements).

Cause: the DAC's bias mirror sets the DCO's white noise (see `dco-bias-noise.md`), about 40 times the ring's own devices, and so much white FM puts the jitter optimum at a wide bandwidth.

Fix: lower the DAC and bias noise so that the optimum falls under 25 MHz. A bias with the diode at 2560 fins (mirror ratio near 2 in place of 37, 2.4 mW more at tt) and band gate switches 32 times wider was run in the noise and dco benches at the three corners: the white FM fell to 4.2e-17 s^2/s at tt (0.41 ps a cycle) with every dco row held, and with that noise the model put PICO at kp 14 to 18 and 22.6 to 25.3 MHz. That bias is not in the design yet, because the transistor loop has not been run with it, and the ceiling must then be set again from the model.
