# Loss of lock from noise alone at a lower kp

With the ring white FM of the noise budget at tt (4.4e-16 s^2/s, 1.3 ps a reference cycle) and a 1 MHz flicker corner, a loop locked at 4.0 GHz with kp held at 34 by its ceiling flagged loss of lock six times in 100,000 cycles with no drift at all (first tt block measurement, one seed). With kp near 64 it flagged none, and in the temperature ramps the count rose to 169.

Cause: at kp = 34 the P path moves the edge about 1 ps a cycle, under the ring's own 1.3 ps a cycle, so the phase wanders and a run of 32 equal decisions (the reset `lol_run` of 31) comes up from noise.

Fix: `lol_run` = 63 (LOCKCFG), which flagged no loss in the same 100,000 cycles. A true slip still sets the flag within 64 cycles.
