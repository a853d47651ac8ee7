# Runt on q at a late reset release

The first reset of the prescaler fed the buffered `rst` straight into stage one of flop A as a third NOR input. A scratch run of the reset deck at tt (N = 12, 4.0 GHz, schematic) swept the release in 0.25 ps steps across the point where A stops catching the next clock edge. One release gave its first `div` edge after 2560 ps, a whole input cycle earlier than its neighbours (2811 ps, or 3060 ps one cycle later). A had sampled a partial level. Its output rose part way and fell back, and `q` dipped and rose again, so the counter took the dip as a whole prescaler cycle. A dip that clocks only some of the counter flops would leave a state outside the Johnson sequence and a first count off by more than one cycle.

We now retime `rst` with a falling-edge TSPC flop and give its output to A. A release close to a falling edge of `ck` has the half cycle up to the next rising edge to settle before A samples it, so the flop that clocks the counter sees a clean level. The same sweep on the new prescaler, at 0.05 ps steps across its boundary and then at 2.5 fs steps across the last 0.05 ps, gave first edges of either 2928 ps or 3178 ps and nothing in between (tt, schematic, scratch runs). Within the last 0.05 ps the outcome is not monotonic in the release time, since the solver's step history decides it there, but every release gave one of the two whole counts.
