# Step too small on the falling reference edge

The first run of the bbpd bench through `signoff` (tt, schematic, `build/signoff/div-bbpd-tt`) stopped in the third pass of the ramp offset search with "timestep too small" at 14.5 ns on `vref#branch`. That is the falling edge of the fourth reference cycle, which clocks the detector's retiming flop, while the divider ramp lagged by 18.75 ps. The step had been cut to 3e-24 s. The deck written by the previous Tcl writer, with the same skews, stopped at the same time, so the plain deck did not cause it. Moving the edge times by their last bit of rounding changed nothing.

Only the rising edge had the flat vertices that keep the step short while the sampler's clock edge passes (see the note on the ff timestep of the BBPD). We now write the same six vertices, 2.5 ps apart, after every falling edge as well, in both BBPD decks. The failing run then ended at 16.5 ns in 6.8 s of CPU (scratch copy of its folder), against 17.9 s for the same deck at a 1 ps largest step. No row reads this bench.

The vertices did not remove the cause. The same stop, at the same time and skew, came back at the `ss_cold` crossing, and it comes from time points that reach a vertex by a whole number of 2.5 ps steps (see the note on the reference vertex lost to rounding).
