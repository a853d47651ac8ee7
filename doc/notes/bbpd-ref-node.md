# Reference node in the offset decks

The counter-driven offset deck first drove `ref` from a PWL source through 200 ohm, as the first BBPD bench did. The only load on `ref` was the detector's reference inverter and the logic input gate, under 0.5 fF, so the node had a time constant of about 0.1 ps. At ff one test run stopped at a reference edge with "Timestep too small ... trouble with node ref" at 2.5 ps largest step (ff, schematic, loop bench). A `{cwire}` load on `ref` moved the stop to a later edge, and a 2 ps step ran through.

The reference now comes from the PWL source through a `sairo_drv`, with `{cwire}` on `ref`, in the offset decks and in the loop deck alike, so no ideal edge lands on the detector. The failing deck then ran through. The ref-to-pin lag that the driver adds is measured in each run and does not enter the skew, which is taken at the pins.

One ff test run of the next search still stopped, so a run that stops with a step too small is run once more at 1 ps, with a notice that leaves out ngspice's words. The offset moves by about 0.1 ps between 1 ps and 2.5 ps steps (tt).
