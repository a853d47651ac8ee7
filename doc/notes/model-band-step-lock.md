# Loss of lock after a band step in a temperature ramp

With the first block measurement at tt (df/dT = -2.4 MHz/K, 393 MHz over -40 to 125 °C), a ramp over the whole range in 200,000 cycles each way made 15 band steps in lock and no band search, but the loop lost lock four times. The loss we traced came 65 cycles after a band step, with kp at 14. The logic's band step moves the word by 115 LSB, while the measured step is 112 to 118 LSB along those bands.

Cause: the step's error of up to 3 LSB (1.5 MHz) is left to the gear, which is held on for 32 cycles and then ends at its closure rule of 4 changes among 8 decisions. At that point PICO's kp (11 to 14) holds only ±0.4 MHz, so a spiral that has not quite closed walks out again and the run-length rule fires.

Fix: a stricter closure, 6 changes among 8 (LOCKCFG `gear_changes` = 6). In the same runs the ramps then lost lock no more, and lock from reset at ss (stub) took 2.34 µs against 2.31 µs. One seed a case was run, so the rule is backed by those runs only. The ramp is about a thousand times faster than any thermal ramp, at 2 kHz a cycle, so it is a stress case.
