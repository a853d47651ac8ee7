# Step too small at ff

The first div bench used a largest time step of 1/60 of the input period. At ff and 3.0 GHz (N = 12, `vr` = 0.35 V, schematic) ngspice stopped with "timestep too small" on node `inp`, always 8 to 14 ps after an input edge had ended. The step was cut down to 1e-23 s without convergence. The time of the stop moved when the deck changed in unrelated ways, and none of these helped: 5 fF on `inp` and `inn`, gear in place of trap, `xmu` = 0.45, `itl4` = 100, `rshunt` = 1e12 and a 2 mV offset on the input levels. Largest steps of 3.3 ps and 2 ps ran through.

We now run every divider deck with a largest step of 1/115 of the input period, which is under 2 ps at 4.4 GHz. A run that still stops with a step too small is written again at 1/200 of the period and run once more, and a second stop fails the bench. The notice of the second run does not repeat ngspice's message, because `signoff` reads that text anywhere in a bench's output as a failed run. The finer step costs about half as much time again. A corner now takes 8 to 11 minutes (div bench, tt 481 to 660 s with other runs sharing the machine, ss 536 s, ff 496 s) where the coarser step took 6 to 7.
