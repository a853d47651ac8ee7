# Slow part of a kick read from a cycle that held the kick

A charge kicked into a ring node while the node is high flows back into vr through the pull-up, and the raised vr then speeds the ring for a few time constants of the vr node. At tt this slow part reaches about 0.18 ps for a 2 fC kick against a fast part of up to 0.32 ps, so the budget must count it.

The first reading took the vr step of each kick as the mean of vr over the first whole ph0 cycle after the kick less the last cycle whose middle came before it. That cycle could still hold the kick, and with kicks three cycles apart it also held the decay of the previous kick's step. The time constant came out negative (-4.7 ns), and the double kick moved 1.67 times as far as twice the single one, so the budget refused the run (noise bench, tt, with band 24 and integral 156 given, schematic).

We now fit the cycle means of vr as a constant, the decay from the preset and one decaying step for each kick, all with one time constant that a golden-section search picks for the least residual. A line in place of the decay from the preset traded off against the sum of the steps and tilted the slow parts along the run. The fit gives a time constant of 0.52 ns, slow parts between 0 (node low) and 0.18 ps (node high), and a double kick that moves 1.015 times twice the single one (same run, reanalysed). The direct reading of the edges 1.0, 1.5 and 2.0 ns after the vr kick (-1.63, -1.78 and -1.84 ps) approaches the fitted -1.89 ps as the decay completes.
