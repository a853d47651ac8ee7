# Missing-reference detector raced the reference in lock

The detector sampled a flop that the reference toggles on the rising edge of `divclk`. In lock the divider edge lands within a few ps of the reference edge, so the sample could fall either side of the toggle. When it fell alternately before and after, the synchronised value stood still, and eight such cycles raised a false missing reference. In the logic bench with no clock-to-output delay this happened after about 260 locked cycles.

The `divclk` domain now runs on the falling edge of `divclk`, half a reference period from the toggle. The sequencer's self-check drives `divclk` 1 ps either side of each reference edge at random for 3000 cycles, where the rising-edge detector raised the flag at 442 edges and the falling-edge one never did. A run of the logic bench with the model's clock-to-output set to zero, by hand on a copy and not kept, passed all of its 130 checks.
