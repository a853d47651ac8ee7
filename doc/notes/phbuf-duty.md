# Phase buffer duty cycle

The phase buffer compares `inp` with `inn` in a current-mirror stage with the NMOS pair's sources at `vss`, so node `x` trips where the two input currents are equal, at the crossing of the phases, whatever `vr` is. Two inverters restore the level and drive the load.

In the first cut the inverter after `x` had one fin each. The output rose 1.5 to 2.5 ps later than it fell after the input crossing, because `x` is pulled up through the mirror and pulled down directly, and the duty cycle was 49.3 % at every corner (a design bench of the buffer alone between ideal complementary ramps, since removed, tt, ss and ff, 3.0 and 4.4 GHz, schematic).

The first inverter now has three NMOS fins and two PMOS fins, which lowers its trip point so that the slower rising edge of `x` is seen earlier. The duty cycle is 49.8 to 50.0 % and the rising and falling delays agree within 0.8 ps at every corner and frequency in the same bench, and within 1 ps with 0.6 fF added for the prescaler clock.

The comparator devices are now 8 fins, sized for phase spacing (see Phase spacing and the phase buffers). In the phases bench, with a whole lane sampler clocked by each buffer and threshold mismatch on every device, the worst lane of each seed is high for 50.3 to 50.7 % of the period at tt, ss and ff (ten seeds each, 4.0 GHz, schematic). It was 50.3 to 51.2 % with the 2-fin comparator. The error has the same sign at every seed, so part of it is systematic; the bench has not been run without mismatch to separate the two. No row reads the duty cycle, since the samplers decide on the rising edge.
