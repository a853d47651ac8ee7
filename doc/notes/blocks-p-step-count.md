# P step count off by 4 to 13 percent

The P step with `vr` free is read from the ring's phase: the cycles the ring advances in each reference cycle, bbq high against bbq low. The first version had three faults, found by a known-answer test and by the first run at tt (blocks bench, schematic).

- The phase was interpolated between the rising edges of one lane. A frequency step inside a ring period bends the phase there, and the straight line between the edges moved each boundary by up to a sixth of the step's share of the period. The error has opposite signs at the two ends of a cycle, so it adds up in the difference. A synthetic ring of 250 and 250.5 ps periods gave 30.2 fs a unit against the exact 31.46 fs.
- The cycles were counted between the measured bbq edges. An error of 1 ps in a cycle's length moves its count by 0.004, an eighth of the whole bank's difference between the two levels, and the synthetic table's sampled bbq edges gave 33.2 fs against 31.46 fs.
- The last cycle ended at the last lane edge kept, and the run stopped with "lies outside the edges".

We now merge the rising edges of the eight lanes, which lie an eighth of a period apart, and interpolate the phase between them. The cycles are counted over exactly one reference period each, on the grid that fits the bbq edges best, and a bbq edge more than 5 ps off that grid fails the run. The lane edges are kept to half a nanosecond past the last boundary. The same synthetic ring now gives 31.4 fs (tests/blocks.test, p-step-known and pstep-table).
