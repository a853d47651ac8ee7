# BBPD offset and its balance

The BBPD decides 50/50 at a small divider lag, its static offset. The loop locks with the divider lagging by this amount, and the lock figures are taken against it.

## Balanced inputs

In the first detector the reference reached the sampler clock through two inverters while `div` and `divb` drove the sampler gates directly. The offset was the two inverter delays (about 9 ps at tt) plus the time the StrongARM integrates its input after the clock edge: 14.8 ps at tt, 18.1 ps at ss and 12.2 ps at ff (bbpd bench, ideal complementary 20 ps ramps, schematic).

Each divider input now passes two inverters of its own before the sampler (1 fin, then 2 fins), so the reference inverters no longer add to the offset. With the same ideal ramps the offset fell to 4.1 ps at tt, 5.3 ps at ss and 3.3 ps at ff, with 0.2 ps of hysteresis at every corner (schematic, 1 ps step). The divider inverters are lighter than the reference pair, which drives the sampler tail and the flop clocks, so about a third of the old inverter delay is left.

## Offset with the counter's output stage

In the loop `divb` follows `div` through one inverter of `sairo_counter`, where the ramp runs gave exact complements. The first loop locked 4.5 ps away from the ramp offset and never crossed it in 40 cycles. The offset for the lock figures is therefore measured on a deck that holds the real `sairo_counter` at M = 8, clocked at 2 GHz through a `sairo_drv`, with `div` and `divb` from the counter and the reference edge moved against the counter's edge. The reference, `bb` and `div` carry the same `sairo_drv` input gates as in the loop deck.

The counter has no reset in this deck, so a run without reference edges first finds its first whole count (5.1 ns at tt), and every test run places its reference edges against that edge. The skew is then measured at the pins of each run. A bisection per side, after a clear lag and after a clear lead, takes 8 runs from a ±25 ps span to 0.2 ps.

The bench `bbpd` (`tclsh tb/bbpd.tcl`, plain decks `tb/bbpd_counter.sp` and `tb/bbpd_ramps.sp`) runs the ramp search, the counter search and the delay runs at each corner, at the loop's 2.5 ps largest step. The runs below are repeated with

    signoff sim signoff/sairo.toml bbpd --corner tt,ss,ff -j 1 --out build/signoff/bbpd

| corner | offset with the counter (ps) | offset with ramps (ps) | hysteresis (ps) | bench time |
|---|---|---|---|---|
| tt | 1.40 | 2.38 | 0.20 | 281 s |
| ss | 1.31 | 3.65 | 0.19 | 277 s |
| ff | 1.35 | 1.53 | 0.16 | 249 s |

These are from `build/signoff/div-bbpd-tt`, `-ss` and `-ff` (schematic), with every reference edge followed by flat vertices on both its rising and falling edges (see the note on the step on the falling reference edge). The loop bench's own search at tt gave 1.50 ps with its coarser resolution. Earlier searches run by hand with each corner's header gave 3.05 ps at tt (1 ps step) and 2.95 ps (2.5 ps step), 2.87 ps at ss and 2.84 ps at ff, and we have not traced which netlist or deck change since then moved the offset. The counter-driven offset lies 0.2 to 2.3 ps below the ramp figures, and we have not separated the causes.

## Delay to bbq

`bbq` rises about 16 ps later than it falls (tt), because a rising `bbq` needs `bbqb` to fall first in the NOR latch. The ring buffers `bbq` only, so this sets the P-path timing of the two decisions. The BBPD bench prints the delay at 20 ps about zero skew and about the offset, where the loop sits. About the offset, `bbq` follows the reference edge after 56.5 ps (rising) and 39.4 ps (falling) at tt, 76.5 and 53.0 ps at ss, and 43.2 and 31.0 ps at ff.
