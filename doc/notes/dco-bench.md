# DCO bench

The dco bench (`tclsh tb/dco.tcl`) measures `sairo_dco` with its bias: the lowest and highest frequency, the overlap of the bands over 3.0 to 4.0 GHz, the band step and the integral range near 4 GHz, the P gain, and the start from a latched and from a cold ring. Every run is a schematic run of the plain deck `tb/dco.sp` at trap with a 2 ps largest step and one thread.

## The deck

`tb/dco.sp` reads top to bottom and runs in a folder of its own. The Tcl writes two files into that folder: `setup.inc` (the corner's header, the netlist and one `.param` line for each value of the run) and `drive.inc` (the PWL sources of `kpen`, `bbq`, `bbqb` and the bias enable). The deck contains:

- `sairo_bias` and `sairo_dco` on their own supply `Vdco`, whose mean current over the second half of the run is printed as `idco_avg`;
- the band and integral code pins of `tb/code_pins.sp`, each a static level through 200 ohm, decoded in the deck from the parameters `band` and `integ`;
- the loads of `tb/lane_loads.sp`: eight lane buffers and the divider buffer, each output with `{cwire}`, every lane buffer clocking a whole `sairo_sa` whose inputs sit at `vdd` and 0 through 200 ohm, and the divider buffer clocking `sairo_prescaler` held in reset;
- the preset, selected by the parameter `start`.

| parameter | values |
|---|---|
| `band`, `integ` | 0 to 63, 0 to 255 |
| `vr` | preset of `vr` and of the high ring nodes (V) |
| `start` | 0 normal (ph0, ph5, ph6 and ph7 high), 1 alternating (ph_k = ph_k+4), 2 cold (ring and `vr` at 0, bias disabled at first); 1 and 2 skip the operating point |
| `whole` | 1 for a whole sampler on every lane, 0 for lane 0 only and `lane_clock` on lanes 1 to 7 |
| `step`, `tstop`, `tsave` | largest step, end and start of saving (s) |

The dco bench sets `whole` = 1 (`dco::loads` is `sampler`). Other benches that call `dco::measure_code` or `dco::codes_for` (blocks, model, loop, lanes, supply, noise) get `whole` = 0, the lane loads of the loop deck, so that the model's DCO gain comes from the same ring loading as the loop.

The preset tables come from two more plain decks, `tb/dco_ring.sp` (the bare ring with `vr` stepped by an ideal source, levels in `levels.inc`) and `tb/dco_dac.sp` (a DC sweep of the DAC). No figure comes from these two decks.

A whole StrongARM sampler in a transient can stop ngspice with a time step too small at its clock edge (see the note on the lane samplers). A run that stops this way is run once more at a 1 ps largest step, and the bench prints a notice of its own instead of ngspice's message. A second stop fails the bench.

## Presets and settling

Each point of a tuning curve needs `vr` settled, and the 20 pF on `vr` settles with a time constant of about 0.6 ns at 4 GHz (about 0.9 ns near 2.3 GHz). The two preset tables give the `vr` where the DAC current meets the ring's, and the offset of the last settled run at the same integral code corrects it. The preset is then within about 0.3 mV, and a point needs 0.4 ns of settling and 2.2 periods of measurement. Frequency comes from the rising edges of all eight lanes over whole periods, and `vr` is averaged over whole eighths of a period, because its ripple at eight times the ring frequency made every run look unsettled when averaged over an arbitrary window.

A point still carries a settling error of 1 to 3 MHz, because the ring starts from square phases and kicks `vr` by about 0.3 mV. The error has the same sign and size in neighbouring points, so it cancels in the overlap, the band step and the integral range, and it is small against the range limits.

## Lane loads

Until this change the frequency and P gain runs loaded each buffer with an ideal 0.3 fF, and the other runs placed a `sairo_sa` whose data pin the buffer drove with its clock tied to `vdd`. The ring sees only the buffer inputs, so the load behind a buffer moves its frequency by 0.1 MHz or less (see the note on the ring load).

## Starts

The two start runs, at the 4 GHz code, must oscillate on every lane and on the divider clock over their last 1.5 ns. The alternating run starts latched, with ph_k = ph_k+4 and `vr` preset, and the ring has to leave that state by itself. The cold run starts with `vr`, the ring and the bias at zero and enables the bias at 0.5 ns.

Both runs skip the operating point (`uic`), so every node outside the `.ic` list starts at zero and the supplies step at t = 0, as in the phases bench. At the `ss_cold` crossing (ss, 0.665 V, -40 °C) the operating point of the latched state did not converge ("Transient op failed", trouble with node `band5`), at a 2 ps and at a 1 ps largest step, and more `itl1`, `gminsteps` and `srcsteps` did not help. The frequency and P gain runs keep their operating point, which has always converged.

Because the supply step could kick the ring out of the latched state, the alternating run also prints `latched_split_mv`, the largest difference of a latched pair (ph_k against ph_k+4) over the first 20 ps. The pairs stay within 0.3 mV of each other there. Lane 0 oscillates from about 0.12 ns on, and its periods are 250 ps at the end of the 4 ns run.

| Run | `latched_split_mv` | Cold start fails | Alternating, cold run CPU (s) |
|---|---|---|---|
| `ss_cold`, `build/signoff/crossings-dco-ss_cold` | 0.2 | 0 | 17, 41 |
| tt, `build/signoff/mend-dco-tt` | 0.3 | 0 | 17, 40 |

The other figures of the tt run equal those of the tt run with the 8-fin buffers below. The whole `ss_cold` run gave 2.2393 GHz at band 0, 5.8415 GHz at band 63, 122.8 % overlap and 4 GHz at band 23, integral code 198 (48 runs, 384 s ngspice CPU, 278 s wall).

## Results

Schematic, `signoff sim` of the dco bench with `sairo_prescaler` among its cells, one corner a run on the shared machine. The first set has the 2-fin comparator in `sairo_phbuf` (the ff run read a copy of the cells with that buffer), and the second the 8-fin comparator that replaced it.

| figure | tt, 2 fins | ss, 2 fins | ff, 2 fins | tt, 8 fins | ss, 8 fins | ff, 8 fins |
|---|---|---|---|---|---|---|
| lowest frequency, band 0 code 0 (GHz) | 2.2882 | 2.2301 | 2.2795 | 2.2834 | 2.2248 | 2.2751 |
| highest frequency, band 63 code 255 (GHz) | 5.7076 | 4.9694 | 6.0231 | 5.6938 | 4.9568 | 6.0096 |
| least band overlap (% of a step) | 123.4 | 117.2 | 124.6 | 121.5 | 118.0 | 122.9 |
| band, integral code at 4 GHz | 24, 154 | 32, 144 | 22, 139 | 24, 172 | 32, 172 | 22, 154 |
| band step near 4 GHz (MHz) | 55.25 | 39.64 | 62.17 | 53.72 | 39.60 | 60.37 |
| integral LSB near 4 GHz (MHz) | 0.4841 | 0.3408 | 0.5489 | 0.4789 | 0.3397 | 0.5413 |
| integral range near 4 GHz (MHz) | 123.43 | 86.91 | 139.96 | 122.11 | 86.63 | 138.03 |
| P unit, static (ppm) | 15.60 | 13.66 | 17.96 | 15.62 | 13.66 | 18.06 |
| mean shift over kpen codes (ppm) | 8.21 | 7.05 | 21.69 | 10.32 | 7.93 | 28.09 |
| bbq to the bit 6 gates (ps) | 17.7 | 21.3 | 15.2 | 17.6 | 21.3 | 15.2 |
| failed starts, latched and cold | 0 | 0 | 0 | 0 | 0 | 0 |
| `vr` at 4 GHz (V) | 0.4332 | 0.4550 | 0.4224 | 0.4337 | 0.4557 | 0.4228 |
| DCO and bias current at 4 GHz (mA) | 9.477 | 8.537 | 11.233 | 9.498 | 8.560 | 11.254 |

The range and overlap rows are met at every corner with either buffer. The larger comparator loads the ring nodes, which lowers a band by about 0.2 % at the same `vr`, so the 4 GHz code moves up by 15 to 28 LSB. No run stopped on its time step, so none was run again at 1 ps.

## Cost

The bench runs the two ends of a band side by side, and the two start runs side by side, with at most two ngspice at once. Each end presets `vr` from the last run at its own integral code, so after the first band the pair starts from the same presets as when they ran one after the other. CPU is the GNU time figure of the bench's own ngspice runs, and wall time that of the whole `signoff sim`.

| run | runs | ngspice CPU | wall |
|---|---|---|---|
| tt, 2 fins, ends one after the other | 50 | 581 s | 10.3 min |
| ss, 2 fins, ends one after the other | 60 | 811 s | 14.1 min |
| ff, 2 fins | 46 | 363 s | 4.3 min |
| tt, 8 fins | 50 | 496 s | 6.0 min |
| ss, 8 fins | 60 | 716 s | 8.1 min |
| ff, 8 fins | 46 | 622 s | 7.7 min |

A whole sampler on every lane and the prescaler add 155 BSIM-CMG devices to each run. The P gain run (14 ns) takes 95 to 100 s of CPU, the cold start (10 ns) 50 to 70 s and a frequency point 10 to 15 s. The CPU of the same runs moves with the machine's load: the 46 ff runs took 363 s with the 2-fin buffer on a quiet machine and 622 s with the 8-fin buffer while five other benches ran.
