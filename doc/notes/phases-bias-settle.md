# Phase and power benches ahead of the bias servo

The bias of the note "DCO supply pushing" sets the DAC current through a servo loop with a 2 pF pole, and from a start with its internal nodes at zero it settles in about 5 ns, against about 3 ns before. The phases and power benches start their runs with `uic` and judged the ring while the servo was still moving.

- The cold runs of the phases bench averaged 3.68 GHz over their 2 ns spacing window (tt), with `vr` still rising.
- The power bench's window started at 3 ns and ran at 3.78 GHz (tt).
- In the whole run of `.ci/run` at 4b84348 every latched start of the phases bench at ff was judged not to oscillate (10 of 10 seeds), so the row failed there. The ring did start, but its period went from 475 to 293 ps over the 1.5 ns window (seed 11), past the bench's 1.3 spread rule, because `vr` is preset and the bias is not.

Fix: the latched runs last 5 ns in place of 2.5 ns, the cold runs 10 ns in place of 7.5 ns, and the power window starts at 7 ns in place of 3 ns. A start-up pull-down three times larger, which would have restored the 3 ns, stopped the DC operating point of the DAC preset deck at ff (note "DCO supply pushing").

Runs (schematic):

| Run | Result |
|---|---|
| seed 11 latched at ff, 5 ns, the failed run's deck rerun by ngspice alone | oscillates at 3.992 GHz, period spread 1.01 over the last 1.5 ns, `vr` 0.3503 V |
| `signoff sim signoff/sairo.toml phases --corner tt`, cold runs at 10 ns | worst spacing 1.793 ps at a mean of 3.9905 GHz |
| `signoff sim signoff/sairo.toml power --corner tt`, window from 7 ns | 8.3344 mW |
| `signoff sim signoff/sairo.toml phases --corner ff`, latched runs at 5 ns | 0 start failures of 20 runs, worst spacing 1.993 ps at a mean of 3.9982 GHz, duty error 1.197 % |
