# SAIRO

SAIRO is an eight-phase ring-DCO bang-bang digital PLL on ASAP7 FinFETs at 0.7 V. It multiplies a 250 MHz reference by an integer N from 12 to 16 to give 3.0 to 4.0 GHz, and its eight phases clock the samplers of four receiver lanes. The loop gains are calibrated in the background by P/I-path gain co-optimization (PICO): one sign-sign LMS accumulator moves the proportional gain until the detector's output has zero autocorrelation at a lag of one reference period, and a second, 64 times slower, moves the integral gain until the autocorrelation at two periods is zero.

It is a pre-layout design on predictive models. The analog blocks are hand-written SPICE subcircuits, the logic is synthesisable SystemVerilog, and ngspice runs the two together through `d_cosim` and Verilator.

```
 ref --+--> BBPD (sense amp, SR latch) --bbq--------------------------+
       |        |  --bb (retimed)--> logic at 250 MHz                   |
       |        |                    loop filter, PICO, MASH 1-1        |
       |        |                      |band  |integral  |kpen  |M sw   v
       |        ^                      v      v          v      v    ring with P bank
       |     div/divb            [ current DAC ]--vr--> four pseudo-differential stages
       |        |                                        |ph0..ph7 (swing 0 to vr)
       |        +-- counter M <-- prescaler /2 or /3 <-- [level-restoring buffer] <-- ph0, ph4
       |                                                 [level-restoring buffer] x8 --> lane samplers
       +--> logic clock
```

## Blocks

| Block | File | What it is |
|---|---|---|
| `sairo_sa` | `ip/sairo_sa.sp` | StrongARM latch, the BBPD front end and the lane sampler input |
| `sairo_bbpd` | `ip/sairo_bbpd.sp` | Sense amplifier clocked by the reference, NAND SR latch (`bbq`), retiming flop on the falling edge (`bb`) |
| `sairo_ring` | `ip/sairo_ring.sp` | Four pseudo-differential stages with cross-coupled latches and the bipolar P bank of 127 units |
| `sairo_idac` | `ip/sairo_idac.sp` | PMOS current DAC into `vr`: base, 6 band bits, 8 integral bits |
| `sairo_dco` | `ip/sairo_dco.sp` | Ring, DAC and the 20 pF `vr` capacitor |
| `sairo_phbuf` | `ip/sairo_phbuf.sp` | Level-restoring buffer comparing ph_k with ph_k+4, nine placed |
| `sairo_prescaler` | `ip/sairo_prescaler.sp` | TSPC divide by two, by three for one cycle on `mc`, with a reset whose release is retimed by the input |
| `sairo_counter` | `ip/sairo_counter.sp` | Programmable counter, M = 6 to 8, `mc` gated by `sw`, retimed output, reset together with the prescaler |
| `sairo_fcount` | `ip/sairo_fcount.sp` | Ten-bit ripple counter for band search |
| `sairo_div` | `ip/sairo_div.sp` | Divider buffer, prescaler, counter and ripple counter, N = 2M + sw |
| `sairo_drv` | `ip/sairo_drv.sp` | Two-inverter driver that stands for a logic output or input cell between the logic and the analog pins |
| `sairo_bias` | `ip/sairo_bias.sp` | Replica-biased current reference with start-up |
| `sairo_top` | `ip/sairo_top.sp` | The analog blocks wired together; the logic joins in the loop deck |
| logic | `rtl/` | Loop filter with the acquisition gear, PICO, MASH 1-1, start-up sequencer with band and integral search, lock and loss-of-lock detection, missing-reference detector, register block, co-simulation wrapper |

## Results

Every figure below is from the schematic (transistor netlists with estimated wire loads, no layout), from one whole `signoff run signoff/sairo.toml` by `.ci/run` in a fresh clone of main at 0d2eee2 with an empty HOME on this machine on 2026-12-21 (an earlier whole run at e6539c8 gave the same figures), at the corners tt (0.70 V, 25 °C), ss (0.665 V, 125 °C) and ff (0.735 V, -40 °C). Figures of the `model` bench come from the Python loop model with that corner's own block and noise measurements, and the jitter is an estimate from simulated impulse sensitivity and device noise, with the reference floor assumed at -150 dBc/Hz.

| Figure | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Lowest band frequency (GHz) | at most 3.0 | 2.288 | 2.230 | 2.279 | dco |
| Highest band frequency (GHz) | at least 4.0 | 5.706 | 4.969 | 6.023 | dco |
| Least band overlap (% of a step) | at least 25 | 122.8 | 118.2 | 123.8 | dco |
| Band step near 4 GHz (MHz) |  | 55.6 | 39.9 | 61.8 | dco |
| Integral LSB near 4 GHz (MHz) |  | 0.49 | 0.34 | 0.55 | dco |
| Integral range near 4 GHz (MHz) |  | 124 | 87 | 140 | dco |
| P unit (ppm), static |  | 15.5 | 13.7 | 18.1 | dco |
| Mean shift over kpen codes (ppm) |  | 14.4 | 8.6 | 26.0 | dco |
| Ring fails to start, latched or cold | 0 | 0 | 0 | 0 | dco |
| `vr` at 4 GHz (V) |  | 0.433 | 0.455 | 0.422 | dco |
| DCO and bias current at 4 GHz (mA) |  | 9.5 | 8.5 | 11.2 | dco |
| Divider miscounts, N = 12 to 16 at 4.4 GHz | 0 | 0 | 0 | 0 | div |
| Divider delay at N = 16 (ps) |  | 56.4 | 69.9 | 47.5 | div |
| P unit with `vr` free (fs a reference cycle) |  | 29.6 | 25.3 | 33.8 | model |
| df/dT at the 4 GHz codes (MHz/K) |  | -2.42 | -2.50 | -2.06 | model |
| df/dvdd at the 4 GHz codes (MHz/V) |  | -487 | 225 | -788 | model |
| DCO phase noise at 1 MHz, free running (dBc/Hz) |  | -91.3 | -90.8 | -92.1 | model |
| DCO white FM (ps rms a reference cycle) |  | 0.41 | 0.44 | 0.38 | model |
| DCO flicker corner (kHz) |  | 89 | 89 | 79 | model |
| BBPD noise width (ps rms) |  | 0.19 | 0.27 | 0.15 | model |
| Random jitter, 10 kHz to 100 MHz, PICO's gains (ps rms) | at most 5 (ss) | 0.64 | 0.71 | 0.61 | model |
| PICO's converged `kp`, `ki` |  | 13, 162 | 13, 180 | 11, 114 | model |
| Jitter above the grid's least at PICO's gains (%) | at most 10 | 4.7 | 9.7 | 3.1 | model |
| Kp-only, 20 MHz flicker corner, above the grid (%) | at least 10 | 163 | 254 | 92 | model |
| Kp-only, 1 kHz flicker corner, above the grid (%) | at most 10 | 1.8 | 6.9 | 2.0 | model |
| Closed-loop bandwidth (MHz) | at most 25 | 22.1 | 16.4 | 22.6 | model |
| Closed-loop peaking (dB) | at most 3 | 0.85 | 0.95 | 0.69 | model |
| Lock from reset, worst over N and start phase (µs) | at most 3 (ss) | 2.22 | 2.36 | 2.00 | model |
| Losses of lock in the temperature ramps, and band searches | 0, 0 | 0, 0 | 0, 0 | 0, 0 | model |
| Losses of lock after a 5 % supply step either way | 0 | 2 | 2 | 2 | model |
| Lock error over the last 20 cycles, less the BBPD offset (ps) | at most 10 | 1.91 | 2.01 | 1.76 | loop |
| Raw edge difference over the same cycles (ps) |  | 3.35 | 3.48 | 3.07 | loop |
| Least-squares slope over the same cycles (ps a cycle) |  | 0.022 | -0.011 | 0.078 | loop |
| Start error of the loop run (ps) | at least 30 | 35.9 | 35.2 | 35.5 | loop |
| Move of the first cycle (ps) |  | 1.31 | 1.74 | 1.53 | loop |
| Reference spur at 4.0 GHz, over the judged cycles (dBc) | at most -35 | -74.8 | -62.4 | -104.1 | loop |
| BBPD offset with the counter driving it (ps) |  | 1.46 | 1.70 | 1.31 | loop |
| Reference edge to `bbq` (ps) |  | 56.5 | 76.5 | 43.3 | loop |
| Integral word at the first edge, and the trimmed code | | 171, 165 | 166, 160 | 153, 147 | loop |
| Integral word at the last edge |  | 164 | 159 | 146 | loop |
| Cycle where the gear ended, of 48 |  | 24 | 26 | 22 | loop |
| `kp` (from `kpen`) and `ki` at the end | | 63, 64 | 63, 64 | 63, 64 | loop |
| Behavioural loop against the transistors' first slew (% of the start error) | at most 20 | 4.9 | 3.4 | 6.3 | loop |
| Loop model against the transistors' first slew (% of the start error) | at most 20 | 3.8 | 4.9 | 7.4 | loop |
| Cycles compared, and the integral word at the last one (transistors, behavioural, model) |  | 11; 160, 160, 160 | 11; 155, 155, 155 | 10; 143, 143, 143 | loop |
| Devices in the loop deck |  | 798 | 798 | 798 | loop |
| CPU of the 48-cycle lock run (min) |  | 32.7 | 32.9 | 32.5 | loop |

The whole transistor loop locks at every corner in one run a corner. The run starts with the divider 36 ps early and the DCO 6 LSB fast of the trimmed code, so the divider slews back over about ten cycles with the gear's whole P bank and its one-LSB integral steps both acting. The gear ends after 22 to 26 cycles and hands over to `kp` = 64, after which the edge difference stays within 3.5 ps of the reference edge with no measurable slope over the last 20 cycles. The ff run, which used to stop with a time step too small, runs through since flat vertices on the reference hold the step at the detector's clock edge (`doc/notes/loop-ff-timestep.md`). The ff spur of -104 dBc lies about 30 dB below the other corners and below an earlier 44-cycle ff run (-73.8 dBc, from a shorter start), and the reason is not traced.

The behavioural loop and the model are judged on the same lock run, from its first cycle to the cycle before its first change of `bb` (cycles 0 to 10 at tt and ss, 0 to 9 at ff). Both take their start frequency from the two trims by one estimate, start from the run's straps and its measured first edge difference, and read nothing else of the run. The largest difference in the edge error stays within 3.4 to 7.4 % of the start error, and both loops end the window on the transistors' integral word. In the tests, the model with its integral sign reversed, or with the gear's integral step doubled, misses the 20 % limit on the recorded lock traces (`doc/notes/loop-step-agreement.md`). Past the first change of `bb` the decisions sit within 2 ps of the detector's threshold, where two noiseless loops need not decide alike, so those cycles are not compared.

In the model, PICO converges to `kp` 13 at tt and ss, the reset ceiling that holds the bandwidth under 23 MHz at every corner, and to 11 at ff, and the jitter at ss is 0.71 ps, 9.7 % above the least of the gain grid (`doc/notes/pico-ceiling-rule.md`). Lock from reset, through bias start, band and integral search, divider release and pull-in, takes at most 2.36 µs. The temperature ramps keep lock and the band (`doc/notes/model-drift-temperature.md`). A 5 % supply step still loses lock at every corner. The `supply` bench (a diagnostic with no row, schematic, run at each corner by `signoff sim`) splits df/dvdd into the DAC and bias, which lift `vr` (+1640, +2594 and +1093 MHz/V at tt, ss and ff), and the ring's node loads, whose gates sit on `vdd` (-2127, -2369 and -1881 MHz/V), so both need the design fix (`doc/notes/model-supply-step.md`).

The logic's own benches have no corner. The `logic` bench (Verilator, the logic closed around a behavioural analog, plus the core's and the sequencer's self-checks) made 478 checks with 0 failures, and the `reset` bench (Icarus) found 0 unknown outputs, in the same sign-off run. Each of the six planted logic faults, the divider fault (24 miscounts at every corner) and the P-gating fault (`bbq` and `bbqb` swapped in the ring, which took the model's jitter at ss to 27.2 ns) failed its row in the same run (faults 8 of 8). `make test` also replays a recorded Verilator run of the logic, about 98,000 reference edges, into the model's port of the logic and finds every output code equal.

The whole `.ci/run` took 58 minutes of wall time and 241 minutes of CPU on 8 cores, of which the sign-off run took 55.5 (rows 50.0, faults 5.5), and the earlier run 54 minutes and 226 minutes of CPU. Each bench's time is in `doc/notes/simulator-cost.md`.

Benches with no row, which a whole sign-off run leaves out, were run by `signoff sim` at each corner (schematic). `divrst` released the divider at eight phases over one DCO period at 4.0 GHz: the first divider edge came 4.038 ns (tt), 4.074 ns (ss) and 4.035 ns (ff) after the release at N = 16, spread over 219 ps, and N input cycles after it, within one. `divlow` (`make divlow`) found no miscount at 3.0 GHz for N = 12 to 16 and no ripple-counter error at any corner (`doc/notes/div-low.md`). `lanes` ran the ring, nine buffers and eight lane samplers clocked by their buffers for 160 ns: tt and ss ran through at a 2.5 ps largest step, and ff stopped at a lane sampler's clock edge and ran through at 1 ps for 2.5 times the CPU (`doc/notes/lane-sampler-step.md`).

![Lock transient](doc/plots/lock_transient.png)

![Tuning curves](doc/plots/tuning_curves.png)

![Phase noise by source at ss](doc/plots/phase_noise_ss.png)

![Model lock from reset at ss](doc/plots/model_lock_ss.png)

The open items, with their reasons, are in `signoff/pending`, which `make test` prints.

## Set-up and use

Two commands do all the set-up on a fresh machine with the tools below on its path:

```
make        # builds the logic library and runs the whole transistor loop at typical
make test   # builds everything, runs the unit tests and the whole sign-off run
```

`make` runs the `loop` bench at tt through `signoff sim`: the block measurements (up to four ngspice at once), the two integral trims side by side, then the 48-cycle lock run with the behavioural loop started beside it, and last the comparisons with the behavioural loop and the model. It took 40 minutes in the whole sign-off run. `signoff sim` prints its table only when it ends, and while it runs the bench's figures grow in `build/signoff/sairo.sim.loop/spec/loop/tt/command.log`. `make` was run in a fresh clone of main at 4464213 with an empty HOME: it printed the loop's figures (lock error 1.913 ps, spur -74.77 dBc, behavioural agreement 4.89 %, model 3.75 %, the same as the whole run), met every loop row at tt and ended with exit 0 after 38 minutes.

`make beh` runs the behavioural loop (Verilog-A oscillator, XSPICE divider and detector, the real logic), `make divlow` the divider's 3.0 GHz and ripple-counter bench at every corner, and `make plots` redraws the PNGs in `doc/plots/` from the last runs.

The project needs ngspice 45 with XSPICE and `d_cosim`, Verilator, OpenVAF, Tcl with tcllib, Python 3 with NumPy and matplotlib for the loop model, the noise budget and its plots, GNU time (package `time`) for each ngspice run's CPU, the ASAP7 kit under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every figure against the specification's limits in `signoff/sairo.limits.toml`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

The logic's registers are described in `doc/notes/rtl-logic.md` and its sequencer in `doc/notes/rtl-seq.md`. The logic library is built with `ngspice vlnggen` and a corrected copy of ngspice's Verilator shim, because the installed one loses port bits above 31 (see `doc/notes/rtl-shim.md`).
