# Loop run stops at ff

At ff the 40-cycle loop run of the first loop stopped at 34 ns with "Timestep too small ... cause unrecorded" (ff, schematic, loop bench in the whole sign-off run), after the trim and pre-run had gone through. Each reference edge of that run, at every corner, also gave the `d_cosim` message "XSPICE time is behind vtime"; tt and ss ran through with 33 and 6 of them. A rerun with the `d_cosim` delay at 30 ps and nothing else changed ran to its end.

## What the stops have in common

`d_cosim` cannot go back in time. When its output lands inside a time step that is later rejected, the model prints "XSPICE time is behind vtime", so its delay must stay above the largest step (2.5 ps). The deck now uses a flop's clock-to-output, 30 ps.

The later stops at ff came at an event or a breakpoint, with a step cut to about 3e-24 s and no node named, or with a different node named for each small change of the deck. We found their cause in the event times. A time step of 2.5 ps that starts on a breakpoint of the reference source lands on later breakpoints of the same source exactly, because the edges (20 ps) and the half period (2 ns) are multiples of the step. With the logic's input delay at 5 ps, an event from a time point 15 ps after a reference breakpoint landed within rounding of the next breakpoint (16.4094 ns), and ngspice found no step between the two. That deck and two variants of it (an RC filter on the source, trap damping with `xmu` at 0.495) stopped at exactly the same time, each naming another node. With the delay at 5.01234 ps the same deck ran past that point for 8 minutes of CPU, more than twice the time it had taken to get there, before we stopped it. A 1 ps delay comes back to the step grid after five chained delays, which fits the rarer stops at 34 ns and 42 ns.

## Fixes tried

- `d_cosim` delay 30 ps, every XSPICE delay set in the deck.
- A `sairo_drv` between each bridge output and its IP pin, and logic input gates on the reference, `bb` and `div`, so that no ideal edge lands on a transistor gate.
- The reference from its source through a `sairo_drv` (see the note on the reference node in the offset decks).
- Each driver's middle node preset, so that no driver pulses at time zero (see the note on pin drivers at time zero).
- Logic input delay 1.37 ps, which no small multiple brings back to the 2.5 ps grid.

With the first four the ff loop run stopped at 42.436 ns, 27 ps after the reference source starts to rise at 42.409 ns (ff, schematic, loop bench by `signoff sim`). With the fifth it stopped at 42.436 ns again in the same bench, and at 43.939 ns in the whole sign-off run, again 27 ps after the source's edge at 43.912 ns. Every stop is on a reference edge about eight cycles into the run, with "cause unrecorded", and tt and ss run through on the same deck.

## Cause and fix

Newton diverges inside the BBPD's StrongARM when the first whole 2.5 ps step after a reference rising edge lands on the sampler's clock edge while the divider edge is passing. The tail node swings by volts from one iteration to the next, and ngspice retries the cut step from the diverged iterate, so no smaller step recovers. The grid explanation above only decided where the steps fell.

The deck writer now puts six flat vertices on the reference PWL after every sampling edge (every rising edge but the strap-loading one), at the high level, 2.5 ps apart, for 15 ps after the end of the rise. They are breakpoints, so the solver crosses the clock edge in steps of 1 ps or less. Edge times are written to 0.01 ps, since `%.5e` rounded them to 1 ps above 100 ns.

With the flat vertices the ff lock run went through all 44 reference cycles (191.7 ns, 78269 time points, 35.5 minutes of CPU) with no timestep or XSPICE warning in its log (ff, schematic, loop bench by `signoff sim`, 2026-12-21). The tt run on the same deck took 78257 time points for the same length.

A retry of the loop run at a finer step would double a 36-minute run, so the bench has none. The BBPD offset decks need no rerun, since flat vertices on their reference hold the step at the sampler's clock edge (`bbpd-ff-timestep.md`). The lane samplers are StrongARMs clocked by the ring's phases and get no breakpoints from the reference. At ff a lane sampler stopped the lanes bench at its clock edge and the run went through at 1 ps (`lane-sampler-step.md`).

## A sampling edge on the solver's own time points

The first ff lock run on the plain deck with lane-sampler loads (`tb/loop.sp`, ff, schematic, loop bench by `signoff sim`) stopped at 15.6212 ns with "Timestep too small ... trouble with node vdd#branch", exactly where the first sampling edge of the reference began to rise (15621.25 ps). Nothing else switched there. Lane 0 had risen 45 ps earlier and the divider edge had passed.

We reran the run's own deck, setup and reference outside the bench to 15.75 ns in three forms: as written, with the lane loads taken back to the old 0.3 fF capacitors, and with the lane 0 sampler cut to its clock-input devices. All three stopped at 15.6212 ns (150 to 156 s of CPU each), so the lane loads were not the cause.

The cause is where the solver's time points lie. After each breakpoint of the reference it climbs back to the 2.5 ps largest step in steps of 0.25, 0.5, 1 and 2 ps, and from then on its time points lie 1.25 ps off the grid of that breakpoint. From the strap edge's last breakpoint at 2030 ps to the first sampling edge every step of the run was exactly 2.5 ps, since no event came in between. The first sampling edge, planned from the trim's divider edge and written to 0.01 ps, lay at 15621.25 ps, on one of those time points within rounding, and the solver found no step to it. Later edges follow a logic event each, which moves the time points by an amount that no written edge can meet.

With every sampling edge moved by +0.1 ps or by -1.25 ps, the same deck ran to 16.5 ns with no warning (164 and 162 s of CPU). The deck writer now moves a sampling edge that lies within 0.1 ps of a time point of that lattice (half a step off the strap edge's grid) by 0.1 ps away from it. The start error that the bench plans moves by 0.1 ps at most, and the figures read the edges from the run.
