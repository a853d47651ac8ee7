# Step run start off the lock run's pre-run

The phase-step run must start in lock, with the divider at the BBPD offset. The first version placed its reference edges against the divider edge of the lock run's pre-run. That pre-run runs 3 LSB above the trimmed code (the lock run's start offset), while the step run runs at the trimmed code. Over the 16 ns from the preset to that divider edge the slower ring fell 5.3 ps behind, so the step run's first edge difference was +5.34 ps in place of 0 (tt, schematic, a four-cycle trial of the loop bench with the block measurements and trim of an earlier run).

The step run now has a pre-run of its own at the trimmed code, which runs beside the lock run's pre-run, so it adds no wall time. The phase a code offset builds up before the first loop edge is about t · Δf / f, which is 6 ps for 3 LSB at 16 ns, so every run that changes its straps needs its own pre-run.
