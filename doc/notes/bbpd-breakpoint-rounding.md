# Reference vertex lost to rounding

The bbpd bench stopped at the `ss_cold` crossing in pass 2 of the ideal-ramp offset search, with "Timestep too small; time = 1.45e-08, timestep = 3.125e-24" on `vref#branch` in the first round of the crossing runs. 14.5 ns is the start of the falling reference edge of the fourth cycle, the edge that clocks the retiming flop, with the divider 18.75 ps late. The first tt stop on the falling edge (see the note on the step on the falling reference edge) came at the same time and skew.

## Cause

The six flat vertices after a reference edge are 2.5 ps apart, which is exactly the largest step, so the steps that follow them stay on a 2.5 ps grid. Every time in the decks was a whole number of 2.5 ps steps from the last of those vertices: the falling edge 1965 ps after the rising edge's vertices, the next rising edge 1965 ps after the falling edge's vertices, and the end of the ramp deck the same. A time point reached by adding 786 steps of 2.5 ps lands within a few rounding units of the vertex, and it can land just short of it. In the ngspice source, a breakpoint that close to the present time is dropped without a step onto it, and a PWL source sets its next breakpoint only when a time point falls on its current vertex, so every later vertex of the source is lost too. We have not traced the steps inside ngspice, and the copies described next agree with this account. The following whole 2.5 ps steps then cross the flop's clock edge, where Newton diverges as described in the note on the BBPD runs at ff.

The ngspice step of 3.125 × 10⁻²⁴ s is its minimum step (10⁻¹¹ of the largest) cut once more by eight. The failing deck, copied from the run folder, stopped the same way with `ref3` written as exactly 12.5 ns. With a 2.4 ps largest step, or with the falling edges 1.25 ps later, it ran through to 16.5 ns (3.4 to 4.0 s CPU, outside the project). This also explains why rounding the edge times moved the stop to the end of the run, which lies a whole number of steps after the last vertices as well.

## Fix

Both detector decks (`tb/bbpd_ramps.sp`, `tb/bbpd_counter.sp`) now start the falling reference edge 1.37 ps after the half period (`ref_shift`), and the ramp deck starts the divider's falling edge 0.83 ps after it (`div_shift`). Neither offset, nor their difference, is within 0.2 ps of a multiple of 2.5 ps, so no run of 2.5 ps steps from a vertex of the rising edge ends on a falling-edge vertex, on the next rising edge or on the end of the run. The rising edges, which set the measured skew, did not move. The falling edges only clock the retiming flop and carry the divider back to low, and no figure is read from them.

The offsets cover the grids that the flat vertices set. Other vertices still restart the step at times that depend on the skew, so a run that stops on its step is run once more at a 1 ps largest step, with a notice of the bench's own (`bbpd run NAME: ended early at a 2.5 ps largest step, running it again at 1.0 ps`). A retry that stops as well fails the bench. The retry also serves the blocks measurement of the model bench, which calls the same search.

## Runs

Schematic, one thread a run, with the machine shared.

| Run | Offset, ramps (ps) | Offset, counter (ps) | Hysteresis (ps) | Reference to `bbq` (ps) | Retries | CPU (s) | Wall (s) |
|---|---|---|---|---|---|---|---|
| `ss_cold`, `build/signoff/crossings-bbpd-ss_cold` | 2.63 | 1.14 | 0.00 | 65.20 | 0 | 188 | 192 |
| tt, `build/signoff/mend-bbpd-tt` | 2.38 | 1.40 | 0.20 | 56.47 | 0 | 192 | 196 |

The tt figures equal those of the detector's own tt run before the change, and the `ss_cold` figures equal those of the run with the decks written by the Tcl before the plain decks, which had gone through at that crossing.
