# Kick run over its CPU budget

The first kick run held 24 ring kicks six cycles apart, the double kick and two `vr` kicks sixteen cycles apart, with every lane buffer loaded by a `sairo_sa` and a largest step of 1 ps. The 50 ns transient took 783 s of CPU at tt, about 16 s a nanosecond, against about 3 minutes for the whole noise measurement (schematic, run by hand with the tt header of the signoff configuration).

We cut it in four ways:

- The buffers carry the 0.3 fF sampler input, as in the dco bench's frequency runs that set the codes, in place of nine samplers.
- The largest step is 2 ps, as in those runs. The fit residual of the edge times stays at 3 to 5 fs against kick shifts of 0.1 to 0.5 ps.
- Ring kicks are three cycles apart. The fast part settles within one cycle, and the slow part through `vr` is fitted from the `vr` waveform instead of being waited out.
- One `vr` kick with ten cycles after it replaces two with sixteen.

The transient is now about 20 ns, and the whole measurement takes 146 to 179 s of CPU a corner.
