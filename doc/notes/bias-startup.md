# Bias start-up too slow for the cold start

After the enable, the start-up path pulls vbp down until current flows in the reference. With a 2-fin pull-down and 5 pF on vbp, vbp fell by about 12 mV a nanosecond, and the DCO had not started 8 ns after the enable (dco bench cold start, tt, schematic).

We made the pull-down 32 fins (rvt, so that its leakage stays out of the reference at 125 C) and cut the vbp capacitor to 2 pF. A band change now kicks vbp by about 30 mV (hand estimate, not simulated), which the settling cycles of band search allow for. At tt vbp now reaches its final value about 3 ns after the enable, and the ring oscillates about 5 ns after it.

The operating point of the cold start, with the bias disabled and band cells selected, did not converge, because the gates of the selected band cells float between two off devices when vbp is at vdd. The bench presets vbp, the reference node and the resistor node to their disabled values, and the operating point then converges.

The node loads, the DAC cells' current density and the bias that sets it changed later to cut the supply pushing (note "DCO supply pushing"), so the sizes and figures above are those of the earlier design.
