# BBPD runs at ff

The BBPD offset decks drive `sairo_bbpd` from a reference PWL through a `sairo_drv`, with `div` and `divb` from `sairo_counter`, and no logic. At ff a pass of the offset search stopped with a time step too small at the 2.5 ps largest step, and the search ran that pass again at 1 ps. The loop bench's block measurements at ff met it in pass `blocks_offset_1`, and a search to 0.2 ps with the same decks in pass `fine_3`.

## Cause

The stop is the one that ends the ff loop run. Newton diverges in the StrongARM when the first whole 2.5 ps step after the reference's rising edge lands on the sampler's clock edge. The BSIM-CMG model through OSDI has no voltage limiting, and ngspice retries a cut step from the diverged point, so no shorter step recovers. At tt and ss the clock edge and the collapse of the tail do not fall into one step.

## Fix

The reference PWL now has six vertices at the high level, 2.5 ps apart, over the 15 ps after each rising edge ends. They are breakpoints, so the step stays at 1 ps or less while the sampler's clock edge passes. The falling edge, which clocks only the retiming flop, has none. The rerun at 1 ps was removed then. It has since come back as a fallback with a notice of the bench's own, after a stop at the `ss_cold` crossing (see the note on the reference vertex lost to rounding).

## Runs

The searches to 0.2 ps ran `bbpd::offset_ps` over ±25 ps with the counter drive, and `bbpd::ref_to_bbq_ps` at a 20 ps lead and lag, each by hand with the ff header of the blocks bench (schematic). The search with the old decks needed its 1 ps rerun once, and the new one ran through at 2.5 ps.

| Figure (ps) | old decks | flat vertices |
|---|---|---|
| ff offset, search to 0.2 ps | 1.351 | 1.351 |
| ff reference to `bbq`, 20 ps lead | 43.61 | 43.28 |
| ff offset, blocks search to 1.3 ps | 1.94 | 1.31 |

In the benches (`model` at tt and ss, `blocks` at ff, schematic) the blocks search to 1.3 ps gave the following. The old figures are those of the README table and, at ff, of the loop bench's block measurements with the old decks.

| Figure (ps) | tt old | tt new | ss old | ss new | ff old | ff new |
|---|---|---|---|---|---|---|
| `bbpd_offset_s` | 1.50 | 1.46 | 1.67 | 1.70 | 1.94 | 1.31 |
| `ref_to_bbq_s` | 56.80 | 56.47 | 76.7 | 76.50 | 43.61 | 43.28 |

The vertices move the reference-to-`bbq` delay earlier by 0.2 to 0.33 ps and the offset by less than 0.05 ps at tt and ss. At ff the fine searches agree exactly, so we take the 0.6 ps between the two coarse figures to come from the coarse bisection, whose last interval is 1.3 ps wide, together with the old run's pass at 1 ps. We have not traced which decision changed.
