# Divider start in the loop

The loop run starts from presets, and its first reference edge only loads the straps. A pre-run of the same deck without further reference edges gives the divider edge that the second reference edge is set against, 36 ps behind it (less the BBPD offset), so the divider starts leading.

The first pre-run placed the reference against the divider's first edge after 2.5 ns, but the divider's first periods after the preset were 1.25 ns long (tt, schematic, pre-run). The counter starts in an arbitrary state and loads M only at its first end of count. The bench then took the first divider edge that ends a whole count (a period over 0.8 N output cycles).

That edge still came before the ring had settled from its preset. At ss the first loop cycle moved the edge by 18.4 ps and the next three by 4.9, 3.2 and 3.5 ps, where the whole P bank can move it at most 6.9 ps in a cycle. The move was the ring's own settling, not the loop's. The ring's frequency settles with a time constant of a few ns after the preset, and at ss it is still 0.9 MHz off at 12 ns and 0.2 MHz off at 14 ns (trim and pre-run at ss, schematic).

The bench now takes the first whole-count divider edge after `loop::settle` (14 ns), the same time after which the trim runs read the frequency. It prints the first cycle's move of the edge difference as `loop.first_move_ps`.

| corner | start error (ps) | first move (ps) |
|---|---|---|
| tt | 35.99 | 1.65 |
| ss | 36.04 | 1.51 |

These come from `signoff sim signoff/sairo.toml loop` (schematic). The first move is now well inside what the P bank and the 3 LSB start offset give. The reference source's lag to the BBPD pin is measured on the strap-loading edge of the pre-run and subtracted, which keeps the start error within 0.05 ps of its aim.
