# Phase spacing and the phase buffers

Each lane sampler is clocked by a `sairo_phbuf` whose mirror comparator trips at the crossing of ph_k and ph_k+4. A threshold offset in the comparator moves that trip along the ring's edge, so the lane edge moves by the offset over the slope of ph_k - ph_k+4. The ring's own devices are 192 to 4000 fins and add little. The row is judged at the lane sampler clock inputs as the plan defines it: the time between rising edges of adjacent lanes less T/8, averaged over the cycles of one seed, and the worst over the eight gaps and the seeds, at most 3 ps at every corner.

## The bench

`tb/phases.sp` is the deck and `tb/phases.tcl` the bench. The deck contains:

- `sairo_dco` and `sairo_bias` at the codes for 4.0 GHz, with the P bank parked (kpen 0) and `bbq` low;
- the eight lane buffers and the divider buffer as `sairo_top` and `sairo_div` place them, on a supply of their own (`Vbuf`) so that their current can be read;
- a whole `sairo_sa` on every lane buffer's output, clocked by it, with static complementary data through 200 ohm;
- `sairo_prescaler` held in reset on the divider buffer, so that the buffer drives its real clock gates;
- `{cwire}` on the lane, divider clock, prescaler output and data nets.

The bench finds the codes with `dco::characterize` and `dco::codes_for 4.0e9` (runs with 0.3 fF on the buffers), presets `vr` from the table plus the offset that those runs measured, and then makes two runs for each of the corner's `mismatch_seeds` seeds, at most four ngspice at once:

| run | start | length | judged |
|---|---|---|---|
| cold | `vr` and every ring node at zero, bias disabled until 0.5 ns | 7.5 ns | oscillation over the last 1.5 ns; spacing, duty cycle and supply currents over the last 2 ns |
| latched | ph_k = ph_k+4 (ph0, ph2, ph4, ph6 at `vr`), `vr` preset | 2.5 ns | oscillation over the last 1.5 ns |

Oscillation is judged as in the DCO bench (`dco::oscillates`: three rising edges or more on every lane and on the divider clock, periods within 30 %). The bench fails if any run does not oscillate. A run that ends early is run again at a 1 ps largest step with a notice of the bench's own, and the bench fails if the retry ends early as well. No run has needed a retry so far at any corner, so the retry has not yet run inside the bench.

Both runs skip the operating point (`uic`). With mismatch the operating point did not converge in the cold state (seed 23 at tt, where the nominal netlist converged) nor in the latched state (seed 11 at ff, whose usual preset converged). Setting the buffer outputs and internal nodes, `.option rshunt=1e12`, more gmin and source steps, or `noopiter` did not help. Taking the mismatch off the ring, the bias or the buffers alone made the ff operating point converge, so no single block is at fault. Without the operating point the supplies step at t = 0 and kick the ring nodes. In the latched run the pairs stay equal (0.26 V against 0.26 V at 20 ps, ff seed 11, 2-fin buffer) until the ring leaves the state between 50 and 100 ps.

The spacing is read at `vdd`/2 on the lane outputs. The order of the lanes in time is taken from the first eight edges of the window and checked on every later edge, so no order is assumed. The period T is the mean of the eight lanes' periods over the window. The bench prints the worst duty-cycle error of the lanes (high share less 50 %), the mean frequency, the buffers' and the DCO's supply currents, its CPU and wall time, and `spacing_drift_ps`, the largest change of any gap's error between the two halves of the window. That change was 0.01 to 0.35 ps per seed while the worst gap of each half agreed within 0.1 ps, so it reads the scatter of single gaps over four periods rather than settling.

## Mismatch

Every BSIM-CMG device of the netlist carries mismatch: the ring, the DAC, the bias, the nine buffers, the samplers and the prescaler. `mismatch::annotate` copies the corner's netlist into the run folder with `delvtrand={agauss(0, sigvt_1fin/sqrt(K), 1)}` on every device of K fins, which ngspice draws afresh for every instance. A device line without a whole-number `nfin` is an error. On one 1-fin device at tt, `delvtrand` = 10 mV moved the drain current as much as 10 mV of gate voltage did.

ngspice 45 takes the first `.option seed` it reads and only warns about the others, so the corner header's `seed=1` would win over a seed set later. The bench therefore copies the header with its seed line replaced (`mismatch::seed_header`), and the run's `setup.inc` includes that copy. The seeds are the bench's own list, 11, 23, 37, 41, 53, 67, 79, 83, 97, 101, 113 and 127, of which the first `mismatch_seeds` are used. The same seed gives the same draw: seed 11 at tt with the 8-fin buffer gave exactly the bench's gap errors in a separate 12 ns run over the same window. Every seed gives its own pattern (see the per-seed lines in the bench's log), and with the 2-fin buffer seed 11 gave the same gap errors within 0.07 ps after a cold start, a latched start and the usual preset.

## Settling

The spacing settles as soon as the ring runs at its final frequency. At tt the ring starts about 2.8 ns into the cold run and `vr` reaches its final value at about 5 ns. Seed 11, the worst at tt, run to 12 ns with the 8-fin buffer gave a worst gap error of 1.097 ps from 5.5 to 7.5 ns (the bench's window), 1.110 ps from 7.5 to 9.5 ns, 1.088 ps from 9.5 to 11.5 ns and 1.091 ps from 8 to 12 ns. The same window at a 1 ps largest step gave 1.095 ps, so the 2.5 ps step does not move the figure either. The duty-cycle error read 0.57 % at 2.5 ps and 0.53 % at 1 ps.

## Sizing

The comparator devices (`Nmi`, `Nmx`, `Npd`, `Npm`) went from 2 to 8 fins. The restoring inverters are unchanged. Codes are those found at 4.0 GHz, the currents are means over the spacing windows of the ten seeds, and f is the mean over seeds. Schematic, ten seeds, `signoff sim signoff/sairo.toml phases --corner C`.

| fins | corner | band, integral | worst spacing | worst duty error | f | buffers (nine) | DCO |
|---|---|---|---|---|---|---|---|
| 2 | tt | 24, 157 | 2.55 ps | 1.20 % | 3.985 GHz | 0.19 mA | 9.49 mA |
| 2 | ss | 32, 148 | 2.44 ps | 1.11 % | 3.973 GHz | 0.16 mA | 8.55 mA |
| 2 | ff | 22, 141 | 2.67 ps | 1.04 % | 4.001 GHz | 0.24 mA | 11.25 mA |
| 8 | tt | 24, 175 | 1.10 ps | 0.60 % | 3.998 GHz | 0.60 mA | 9.51 mA |
| 8 | ss | 32, 176 | 1.06 ps | 0.68 % | 3.990 GHz | 0.50 mA | 8.57 mA |
| 8 | ff | 22, 155 | 1.13 ps | 0.68 % | 4.001 GHz | 0.77 mA | 11.27 mA |

The 2-fin tt and ss figures were read over the last 1.25 ns of an earlier form of the bench, which measured the spacing after the latched start. The other rows are from the cold run's last 2 ns.

With 8 fins the worst spacing fell by a factor of 2.3 to 2.4 at every corner, close to the square root of four, so the comparator's offset sets nearly all of it, and the row has a margin of 2.7 times. The larger gates slow the ring by 18 integral codes at tt, 28 at ss and 14 at ff (9 to 11 MHz, 0.22 % to 0.27 %), which the integral range takes up. The buffers draw 0.34 to 0.52 mA more, which at tt adds 0.3 mW against the 30 mW row. The duty-cycle error of the worst lane of each seed is positive at every seed and corner, 0.3 to 0.7 % with 8 fins against 0.3 to 1.2 % with 2, so part of it is systematic.

## Cost

The bench makes 20 runs of its own (`runs`, with `seed_cpu_s` their CPU) after the code search, which takes five or six short runs. On the shared machine (load 7 to 9) the 8-fin bench took, with four ngspice at once:

| corner | wall time | CPU |
|---|---|---|
| tt | 210 s and 156 s (two runs) | 549 s and 473 s |
| ss | 240 s | 537 s |
| ff | 247 s | 577 s |

A cold run takes 33 to 40 s of CPU, a latched run 12 to 14 s and the code search about 50 s. A retry at 1 ps would cost about 2.2 times its run (74 s against 33 s for the tt cold run of seed 11). They were taken beside other benches, and the bench has not been timed on an idle machine.
