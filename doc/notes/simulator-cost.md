# Simulator cost of the transistor loop

We measured the cost of a time step before sizing the loop bench. All runs are ngspice 45 with one thread, trap, BSIM-CMG through OSDI, at tt, on the schematic.

| run | devices | simulated | max step | steps | Newton iterations | CPU |
|---|---|---|---|---|---|---|
| ring, DAC and bias, 20 cycles at about 4 GHz | 259 | 5 ns | 2.5 ps | 2018 | 6064 | 9.9 s |
| whole loop with the logic through `d_cosim` | 583 | 4 ns | 2 ps | 2046 | 7098 | 46.7 s |
| whole loop, same start | 583 | 4 ns | 2.5 ps | 1651 | 5954 | 32.4 s |
| whole loop, same start | 583 | 4 ns | 3 ps | 1386 | 5200 | 29.2 s |

Nearly all of the time is device evaluation (44 of 49 s in the 2 ps run), so the cost goes with devices times Newton iterations. The whole loop takes about 3.5 iterations a step against 3 for the ring alone, because the sense amplifier and the TSPC flops switch hard.

After 14 output cycles the ph0 edge of the 2.5 ps run lies 0.36 ps from the 2 ps run, and the 3 ps run lies 4.7 ps away. The loop bench therefore uses a 2.5 ps maximum step, 100 points an output cycle. That costs about 32 s of CPU a reference cycle, so the 40-cycle run was expected to take about 22 minutes, inside the bench's 60-minute limit with its code search, BBPD offset search and integral trim. The two-run scheme is not needed at this size.

In the whole sign-off run, with every bench and corner running at once on eight cores, the 40-cycle transistor run took 18.2 minutes of CPU at tt and 17.8 at ss, and the whole loop bench about 29 minutes of wall time at each of these corners (`signoff run signoff/sairo.toml`, 2026-12-20).

## With drivers and input gates

The loop deck now holds a `sairo_drv` on each of the 41 IP pins that the logic drives, one on the reference and three logic input gates, and the detector's four divider inverters: 767 BSIM-CMG devices, counted by the bench from ngspice's expanded netlist. Almost every step of a run sits at the 2.5 ps largest step (9653 points in 24 ns), at about 32 ms of CPU a step.

| run | simulated | CPU |
|---|---|---|
| trim run in hold, tt | 24 ns | 5.2 min |
| pre-run, tt | 22.8 ns | 4.3 min |
| 41-edge loop run after a 14 ns settle, tt | 184 ns | 36.2 min |
| 41-edge loop run after a 14 ns settle, ss | 184 ns | 35.3 min |

These came from `signoff sim signoff/sairo.toml loop` with two or three corners running at once on the shared machine. At about 48 s of CPU a reference cycle the loop run passes the 30-minute aim, and the settle alone costs about 3 minutes. The ring needs the whole 14 ns at ss, where its frequency is still 0.9 MHz off at 12 ns. The trim runs and the pre-run were cut to what their readings need, and the loop run to 40 reference edges.

## One run a corner, in one whole sign-off run

We took the times below from one whole `.ci/run` in a fresh clone of main at e6539c8 with an empty HOME, on this machine with 8 cores (2026-12-21). Wall times are the benches' own, or the times of their logs where a bench prints none, and CPU is GNU time's user and system time of each ngspice run, or the bench process and its children for a whole bench. Figures are schematic.

| bench | ngspice at once | tt wall, CPU (min) | ss wall, CPU (min) | ff wall, CPU (min) |
|---|---|---|---|---|
| loop | up to 4 in the blocks, 2 in the trims, 2 beside the lock run | 40.4, 43.0 | 41.2, 43.7 | 38.0, 43.0 |
| of it: blocks | 4 | 4.8, 5.6 | 4.4, 5.7 | 3.2, 5.9 |
| of it: trims | 2 | 4.1, 5.9 | 4.0, 5.9 | 3.1, 6.1 |
| of it: 48-cycle lock run | 1 | 30.9, 30.9 | 31.4, 31.3 | 30.3, 30.3 |
| model | up to 4 | 8.7, 9.6 | 8.8, 9.4 | 8.0, 9.6 |
| dco | 1 | 11.4, not recorded | 11.9, not recorded | 11.1, not recorded |
| div | 5 | 2.8, 4.3 | 2.8, 4.2 | 2.7, 4.2 |
| logic (no corner) | | 2.3, not recorded | | |

The whole `.ci/run` took 54.3 minutes of wall time and 226 minutes of CPU (user 222.9, system 3.0), against 93 minutes and 434 CPU minutes before. Its sign-off run took 46.6 minutes for the rows and 5.1 for the faults, and the set-up, build and unit tests 2.6.

`signoff` started the dco, div and model benches first and the loop bench only as slots came free, the tt and ss loop runs after 2.8 minutes and the ff one after 8.7, so the ff loop bench ended the rows at 46.6 minutes. Every bench shares the 8 cores with up to about 30 ngspice runs in the first ten minutes, which is why the loop's block measurements take 3 to 5 minutes of wall time here against 2.8 alone.

| fault | row and corners | wall (min) |
|---|---|---|
| `ring_p_gating_swapped` | jitter, model bench at ss | 5.0 |
| `counter_mc_ungated` | divider, div bench at tt, ss and ff in turn | 3.8 |
| `pico_lag_inverted` and the five `rtl_*` | logic bench | 2.2 to 2.4 each |

A second whole `.ci/run`, in a fresh clone at 0d2eee2 with the same figures, took 58.1 minutes of wall time and 241 minutes of CPU (user 238.0, system 3.0). Its rows took 50.0 minutes and its faults 5.5, the lock runs 32.7, 32.9 and 32.5 CPU minutes at tt, ss and ff against 30.9, 31.3 and 30.3 in the first, and the loop benches 40.7 to 44.3 minutes of wall time. The same work took about 6 % more CPU in the second run, so a whole run here can vary by a few minutes.

The faults ran side by side. The lock run costs about 38 to 41 s of CPU a reference cycle with 798 devices, and the 14 ns settle before the first judged edge about 2.4 minutes of it, so the run stays about 1 minute over the 30-minute aim at every corner. On a machine 40 % slower it would take about 43 minutes a corner.

## Lane-sampler loads

The loop deck now clocks a whole `sairo_sa` from lane 0 and the sampler's clock-input devices (`lane_clock`) from lanes 1 to 7, where each lane had a 0.3 fF capacitor. That makes 854 BSIM-CMG devices against 798.

We ran copies of the ff lock run's own deck to 6 ns outside the bench, one at a time beside other workers' runs. Every copy took 2447 time points.

| deck | devices | CPU for 6 ns |
|---|---|---|
| lane-sampler loads | 854 | 58.9 s, 56.2 s |
| 0.3 fF on each lane | 798 | 54.6 s |
| lane-sampler loads, band-search counter taken out of `sairo_div` | 742 | 53.4 s |

The loads cost about 5 % of the run's CPU, in line with their 7 % of the devices, and the same deck run twice differed by 5 %.

In the loop bench (`signoff sim`, one corner at a time) the 48-cycle lock run took 29.50 CPU minutes at ff (with the 2-fin mirror in `sairo_phbuf`) and 20.95 and 21.10 at tt and ss (with the 8-fin one), against 30.3, 30.9 and 31.3 with 798 devices in the whole sign-off run. The tt and ss benches ran while the machine's load average was 1 to 3, and their block measurements and trims also took 40 to 50 % less CPU than at ff. The CPU of a run here thus moves with the machine's load by more than the loads cost, and the lock run's CPU should be compared within one whole run.

The band-search counter (`sairo_fcount`, 112 devices) serves only the band search, which the lock run skips, yet its devices are evaluated at every step. Taking it out saved about 7 % in the copy above. The loop deck can't drop it on its own, because `sairo_div` places it, and a lock-run variant would have to keep its clock-input load on the prescaler output the way `lane_clock` keeps a sampler's.

## The whole run with the phases and power benches

We took these times from one whole `.ci/run` in a fresh clone of main at 78bffb2 with an empty HOME, on this machine with 8 cores (2026-12-21). Wall times come from the benches' own figures or their logs, and CPU is GNU time's user and system time of the ngspice runs.

| bench | ngspice at once | tt wall, CPU (min) | ss wall, CPU (min) | ff wall, CPU (min) |
|---|---|---|---|---|
| dco | 2 | 10.2, 6.3 | 11.9, 8.6 | 10.1, 6.2 |
| phases | 4 | 4.8, 6.3 | 4.7, 6.2 | 4.8, 6.5 |
| power (tt only) | 1 | 3.9, 1.7 | | |
| div | 5 | 2.2, 2.8 | 2.8, 2.8 | 2.6, 2.8 |
| model | up to 4 | 6.9, 7.4 | 6.8, 7.6 | 7.3, 8.0 |
| loop | up to 4, then 2 | 28.9 | 27.1 | 25.7 |
| of it: 48-cycle lock run | 1 | 20.8, 20.8 | 20.0, 20.0 | 20.8, 20.8 |

The rows took 35.8 minutes and the faults 3.9, and the whole `.ci/run` 41.7 minutes of wall time and 191 minutes of CPU, against 58 and 241 in the run before the lane loads. `signoff` starts the benches in the order of the rows, so the dco, phases, power and divider benches take the first eight slots, and the loop benches started 5.0, 6.5 and 10.1 minutes in. The dco bench now runs the two ends of each band side by side.

The lock run took 20.0 to 20.8 CPU minutes with 854 devices, where the same work took 32.5 to 32.9 with 798 devices in the run before, and 29.5 at ff beside other workers' runs. The lock runs ran here with little else on the machine after the first ten minutes, so the CPU of a run moves by about a third with the machine's load, on cores that share no threads. The 30-minute aim is met in this whole run.

## The whole run after the margins work

The margins work added to the model bench the five PICO seed pairs (three worker processes beside the bench's own), the far-temperature runs of the DCO and one DC run of the DAC for each mismatch seed. In the whole run of `.ci/run` at 4b84348 (clean clone, empty HOME, this machine):

| bench | tt wall, CPU (min) | ss wall, CPU (min) | ff wall, CPU (min) |
|---|---|---|---|
| model, whole bench | 31.4, 37.5 | 32.4, 39.3 | 32.0, 39.6 |
| of it: block and noise runs | 13.0, 16.6 | 13.2, 16.9 | 13.9, 17.9 |
| of it: five seed pairs, three workers | 12.3, 16.2 | 12.6, 16.6 | 13.3, 17.5 |
| phases | 12.7, 16.4 | 12.8, 16.7 | 12.8, 16.7 |
| div | 5.1, 5.9 | 6.9, 6.5 | 6.6, 6.6 |
| dco | over 20 (ran out) | over 20 (ran out) | over 20 (ran out) |
| power (transistor run, then the flow) | over 30 (ran out) | | |
| loop, whole bench | 65.2, not recorded | 62.9, not recorded | 66.6, not recorded |
| of it: 48-cycle lock run, CPU | 40.6 | 38.7 | 42.2 |

The model bench's figures before these changes were 8.0 to 8.8 minutes of wall time. Up to about 20 processes shared the 8 cores in the first half hour (load average 22 to 24), the `dco` bench ran out of its 20-minute time-out at every corner, and the loop bench, though first in the configuration, started 19 minutes after the sign-off run. Every bench's `minutes` was then set to at least three times its wall time in this run (loop 180, model 100, dco 60, phases 50, power 90, div 25, logic 15). The rows of the run took 86.6 minutes (5194 s), and 26 of the 31 were met, the other five (the three range rows, the power row and the phase spacing at ff) giving no value. The lock run took 38.7 to 42.2 CPU minutes a corner against 20.0 to 20.8 before the supply fix, over the 30 minutes aimed at, and the time step that the new bias servo and loads ask for has not been traced yet. The whole `.ci/run` took 107.5 minutes of wall time and 556 minutes of CPU (unit tests about 3, rows 86.6, faults 17.6 with 9 of 9 caught), against 44.3 and 224 at 2679258.
