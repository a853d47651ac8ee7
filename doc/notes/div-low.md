# Divider at 3.0 GHz and fcount

The divlow bench checks the divider at the low end of the DCO range and the ripple counter. It runs the count deck of the div bench for N = 12 to 16 with the input at 3.0 GHz, and the whole `sairo_div` at 4.4 GHz with N = 16 for the fcount run (clear, a first count of 3 prescaler cycles, read, clear, 27 prescaler cycles with `en` high, read). The six runs go side by side, at most five ngspice at once, each on one thread. No row reads the bench, so a whole sign-off run leaves it out.

We ran it with `make divlow`, which calls `signoff sim signoff/sairo.toml divlow --corner tt,ss,ff -j 1 --out build/signoff/divlow`. The option `-j 1` keeps the corners one after another, because signoff otherwise starts them side by side and the three corners would hold fifteen ngspice. The run took 465 s of wall time and 1002 s of CPU (GNU time on the signoff call) with other benches sharing the machine.

## Results

Schematic of `sairo_phbuf`, `sairo_prescaler`, `sairo_counter` and `sairo_fcount`, with the input levels from the ring's own runs at 3.0 and 4.4 GHz (see the note on the divider input swing). The high level is given, the low level lies within 2 mV of zero. CPU is the sum over the six divider runs, and the bench time includes the two ring runs.

| corner | high level at 3.0 / 4.4 GHz | old table | miscounts at 3.0 GHz | fcount errors | fcount read | bench time | ngspice CPU |
|---|---|---|---|---|---|---|---|
| tt | 0.375 / 0.461 V | 0.40 / 0.50 V | 0 | 0 | 28 of 28 | 125 s | 213 s |
| ss | 0.376 / 0.490 V | 0.45 / 0.58 V | 0 | 0 | 28 of 28 | 173 s | 271 s |
| ff | 0.374 / 0.445 V | 0.35 / 0.45 V | 0 | 0 | 28 of 28 | 160 s | 273 s |

Every output period held exactly N input cycles, and every run went through at the first step (115 steps a cycle). At 3.0 GHz the ring ran at band 8 (tt), 11 (ss) and 7 (ff). The count before the clear was then whatever the ripple counter powered up into (1004, 28 and 940), and it read 0 after the clear at every corner. Runs `build/signoff/div-divlow-tt-phbuf`, `div-divlow-ss` and `div-divlow-ff`, one corner at a time with other simulations sharing the machine, all with the phase buffer's comparator at its final 8 fins. With the 2-fin comparator the tt run (`build/signoff/div-divlow-tt`) gave the same counts and read with a high level of 0.374 V at 3.0 GHz.

The first divlow runs, with the typed swing of the phase buffer's table, gave the same counts and fcount reads in 139, 197 and 128 s.

## Clear before the first count

`sairo_fcount` has no reset of its own. In the chip the sequencer holds `fc_clr` from its reset and clears the counter before every count, so the fcount run now does the same. `clr` is high from the start for two prescaler cycles, `en` is high for the three cycles that follow one cycle later, and the first count is read before the second clear. The first count must match the cycles of `q` in its window, as the window count does, and any wrong bit adds to `fcount_errors`. A first count of zero still stops the bench, because the clear would then not be tested.

Before this change the run counted from whatever state the bits powered up in, with `en` high from the start, and read that count before the clear. At the `ff_hot_low` crossing (ff, 0.665 V, 125 °C) the bits came out of power-up as ones, some at 0.39 to 0.54 V. The count just before `en` fell read 1023, the next edge wrapped all ten bits to zero, and the bench stopped with "nothing counted before the clear" although the block had counted (first round of the crossing runs, whose folder the new run has replaced).

| Run | First count | After the clear | After the window | fcount errors | Miscounts at 3.0 GHz | Bench time | ngspice CPU |
|---|---|---|---|---|---|---|---|
| `ff_hot_low`, `build/signoff/crossings-divlow-ff_hot_low` | 4 of 4 | 0 | 28 of 28 | 0 | 0 | 116 s | 192 s |
| tt, `build/signoff/mend-divlow-tt` | 4 of 4 | 0 | 28 of 28 | 0 | 0 | 121 s | 206 s |

The first count reads 4 for a window of three cycles, because `en` falls while `q` is high, and the window count reads 28 for 27 in the same way. Both runs held the bench to two ngspice at once (`DIV_PARALLEL=2`, which `tb/div.tcl` reads in place of its five). The bench time is the wall time of `signoff sim`, and the CPU is that of the ring and divider runs.

## Failed runs

The first runs at tt and ss failed after their simulations had ended, with "table div.dat is missing". The bench script read the results of five count runs from a list of six runs, so on the sixth pass it looked for a count table in the fcount run's folder. The loop now takes the first five runs only, and a separate run at ff (`build/signoff/divw-divlow-ff`, 151 s, 0 miscounts, 0 fcount errors) and at tt (`build/signoff/divw-divlow-tt`, 151 s, the same figures) passed before the `make divlow` run above.
