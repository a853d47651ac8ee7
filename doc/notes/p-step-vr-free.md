# P step with vr free is close to the static figure

The plan expected the P bank to move the loop by about half its static figure once `vr` is free, about 1000 ppm against 2000 ppm for all 127 units at tt. The block measurement drives the ring's `bbq` and `bbqb` pins through `sairo_drv` drivers, once a reference cycle, with `vr` on its 20 pF and the DAC. At tt it gives 29.5 fs a unit for a reference cycle, which is 1870 ppm for 127 units from one level to the other, against a static figure of 1990 ppm from the same run (blocks bench, tt, schematic). At ss the two are 1600 and 1740 ppm, at ff 2140 and 2270 ppm, so the step with `vr` free is 92 to 94 % of the static one.

`vr` hardly follows `bbq`. Its mean over a cycle moves by about 0.05 mV between the two levels, because the switched fins change the ring's frequency and its load capacitance together, so the charge the ring draws a second stays nearly the same. The frequency settles within 0.3 ns of each `bbq` edge.

We have not found the run that gave 1000 ppm. The whole-loop bench straps `kp` to 64, and 64 units of 15.7 ppm are 1000 ppm, which would explain the figure if it was read at that strap. The model takes the measured `p_unit_s`, so its P gain is about twice the plan's. The acquisition estimates of the plan used ±1.75 MHz of P, and with the measured gain the whole bank gives about ±3.7 MHz at tt and ±3.2 MHz at ss.
