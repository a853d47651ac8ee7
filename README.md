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

Every figure below is from the schematic (transistor netlists with estimated wire loads, no layout), from one whole `signoff run signoff/sairo.toml` by `.ci/run` in a fresh clone on this machine on 2026-12-21, at the corners tt (0.70 V, 25 °C), ss (0.665 V, 125 °C) and ff (0.735 V, -40 °C). Figures of the `model` bench come from the Python loop model with that corner's own block and noise measurements, and the jitter is an estimate from simulated impulse sensitivity and device noise, with the reference floor assumed at -150 dBc/Hz.

| Figure | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Lowest band frequency (GHz) | at most 3.0 | 2.288 | 2.230 | 2.279 | dco |
| Highest band frequency (GHz) | at least 4.0 | 5.706 | 4.968 | 6.023 | dco |
| Least band overlap (% of a step) | at least 25 | 122.4 | 116.6 | 124.0 | dco |
| Band step near 4 GHz (MHz) |  | 55.6 | 40.2 | 62.0 | dco |
| Integral LSB near 4 GHz (MHz) |  | 0.49 | 0.34 | 0.55 | dco |
| Integral range near 4 GHz (MHz) |  | 124 | 87 | 140 | dco |
| P unit (ppm), static |  | 15.6 | 13.6 | 17.7 | dco |
| Mean shift over kpen codes (ppm) |  | 7.0 | 6.2 | 13.2 | dco |
| Ring fails to start, latched or cold | 0 | 0 | 0 | 0 | dco |
| `vr` at 4 GHz (V) |  | 0.433 | 0.455 | 0.422 | dco |
| DCO current at 4 GHz (mA) |  | 6.1 | 5.8 | 7.1 | dco |
| Divider miscounts, N = 12 to 16 at 4.4 and 3.0 GHz | 0 | 0 | 0 | 0 | div |
| Divider delay at N = 16 (ps) |  | 56.4 | 69.9 | 47.5 | div |
| P unit with `vr` free (fs a reference cycle) |  | 29.5 | 25.1 | 33.7 | model |
| df/dT at the 4 GHz codes (MHz/K) |  | -2.38 | -2.43 | -2.04 | model |
| df/dvdd at the 4 GHz codes (MHz/V) |  | -516 | 227 | -789 | model |
| DCO phase noise at 1 MHz, free running (dBc/Hz) |  | -81.2 | -82.3 | -81.4 | model |
| DCO white FM (ps rms a reference cycle) |  | 1.34 | 1.17 | 1.32 | model |
| DCO flicker corner (kHz) |  | 66 | 80 | 54 | model |
| BBPD noise width (ps rms) |  | 0.19 | 0.27 | 0.15 | model |
| Random jitter, 10 kHz to 100 MHz, PICO's gains (ps rms) | at most 5 (ss) | 2.03 | 1.79 | 1.86 | model |
| PICO's converged `kp`, `ki` |  | 29, 449 | 29, 449 | 29, 449 | model |
| Jitter above the grid's least at PICO's gains (%) | at most 10 | 23.3 | 23.1 | 14.8 | model |
| Kp-only, 20 MHz flicker corner, above the grid (%) | at least 10 | 2921 | 4748 | 1609 | model |
| Kp-only, 1 kHz flicker corner, above the grid (%) | at most 10 | 17.0 | 17.5 | 9.3 | model |
| Closed-loop bandwidth (MHz) | at most 25 | 17.0 | 15.9 | 21.9 | model |
| Closed-loop peaking (dB) | at most 3 | 1.25 | 1.09 | 1.05 | model |
| Lock from reset, worst over N and start phase (µs) | at most 3 (ss) | 2.15 | 2.40 | 2.02 | model |
| Losses of lock in the temperature ramps, and band searches | 0, 0 | 1, 0 | 2, 0 | 0, 0 | model |
| Losses of lock after a 5 % supply step either way | 0 | 2 | 2 | 2 | model |
| Lock error over the last 20 cycles, less the BBPD offset (ps) | at most 10 | 3.34 | 3.08 | no figure | loop |
| Raw edge difference over the same cycles (ps) |  | 4.83 | 4.74 | no figure | loop |
| Least-squares slope over the same cycles (ps a cycle) |  | -0.070 | -0.039 | no figure | loop |
| Start error of the loop run (ps) | at least 30 | 36.0 | 36.0 | no figure | loop |
| Move of the first cycle (ps) |  | 3.30 | 2.42 | no figure | loop |
| Reference spur at 4.0 GHz (dBc) | at most -35 | -62.4 | -58.8 | no figure | loop |
| BBPD offset with the counter driving it (ps) |  | 1.50 | 1.67 | no figure | loop |
| Reference edge to `bbq` (ps) |  | 56.8 | 76.7 | no figure | loop |
| Integral word at the first edge, and the trimmed code | | 168, 165 | 166, 163 | no figure | loop |
| Integral word at the last edge |  | 164 | 160 | no figure | loop |
| Gear cycles |  | 21 | 25 | no figure | loop |
| `kp` (from `kpen`) and `ki` at the end | | 63, 64 | 64, 64 | no figure | loop |
| Step response against the transistors, behavioural loop (% of the start error) | at most 20 | 53.1 | 77.8 | no figure | loop |
| Step response against the transistors, loop model (% of the start error) | at most 20 | 25.2 | 54.3 | no figure | loop |
| Devices in the loop deck |  | 798 | 798 | no figure | loop |
| CPU of the 40-cycle lock run and the 16-cycle step run (min) |  | 39.4, 20.1 | 38.6, 19.5 | no figure | loop |

The whole transistor loop locks at tt and ss from a 36 ps start error with the DCO started 3 LSB fast. The acquisition gear runs 21 to 25 cycles, moves the integral word down past the trimmed code, and hands over to `kp` = 64, after which the edge difference stays within 4.8 ps of the reference edge with no measurable slope. At ff both transistor runs stop with a time step too small at a reference edge, so that corner has no loop figure (`doc/notes/loop-ff-timestep.md`).

In the model, PICO converges within 6 to 8 million cycles to the `kp` ceiling of 29, which holds the bandwidth under 25 MHz at every corner, and the jitter at ss is 1.79 ps. The DCO's white noise is set by the DAC's bias mirror, about 40 times the ring's own devices, and with that much white FM the least jitter of the gain grid sits near `kp` = 54 (about 35 MHz), so the ceiling costs 15 to 23 % of jitter, more than the PICO row allows (`doc/notes/model-pico-grid.md`). Lock from reset, through bias start, band and integral search, divider release and pull-in, takes at most 2.40 µs at ss. The temperature ramps keep the band with band steps in lock, but lost lock once at tt and twice at ss, and a 5 % supply step loses lock at every corner. The 10 ps phase step on transistors returns within four cycles; the model follows it to within 25 % of the step at tt and the behavioural loop to within 53 %, against 20 % (`doc/notes/loop-step-agreement.md`).

The logic's own benches have no corner. The `logic` bench (Verilator, the logic closed around a behavioural analog, plus the core's and the sequencer's self-checks) made 473 checks with 0 failures, and the `reset` bench (Icarus) found 0 unknown outputs in 1035 samples, in the same sign-off run. Each of the six planted logic faults, the divider fault and the P-gating fault (`bbq` and `bbqb` swapped in the ring, which took the model's jitter at ss to 27.6 ns) failed its row in the same run (faults 8 of 8), and the verdict was SIGNOFF OPEN after 108 minutes, with every open item on the pending list. `make test` also replays a recorded Verilator run of the logic, about 98,000 reference edges, into the model's port of the logic and finds every output code equal.

The divider's reset was run by `signoff sim signoff/sairo.toml divrst` at each corner (schematic), since a whole sign-off run leaves out a bench with no row. Released at eight phases over one DCO period at 4.0 GHz, the first divider edge came 4.038 ns (tt), 4.074 ns (ss) and 4.035 ns (ff) after the release at N = 16, spread over 219 ps, and every first divider edge came N input cycles after the release, within one.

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

`make` runs the `loop` bench at tt through `signoff sim`: the block measurements, then the 40-cycle lock run and the 16-cycle phase-step run side by side, then the behavioural loop and the model from the step run's start. It takes about an hour with two ngspice processes of one thread each. `signoff sim` prints its table only when it ends, and while it runs the bench's figures grow in `build/signoff/sairo.sim.loop/spec/loop/tt/command.log`. `make` then ends with `make: *** Error 1`, because `signoff sim` exits with 1 whenever a row is missed, and at tt the two agreement rows of the phase step (`agree_behavioural` and `agree_model`, both on the pending list) are missed with their figures printed; every other loop row met at tt in the whole sign-off run.

`make beh` runs the behavioural loop (Verilog-A oscillator, XSPICE divider and detector, the real logic), and `make plots` redraws the PNGs in `doc/plots/` from the last runs.

The project needs ngspice 45 with XSPICE and `d_cosim`, Verilator, OpenVAF, Tcl with tcllib, Python 3 with NumPy for the loop model and the noise budget (and matplotlib for the plots), the ASAP7 kit under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every figure against the specification's limits in `signoff/sairo.limits.toml`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

The logic's registers are described in `doc/notes/rtl-logic.md` and its sequencer in `doc/notes/rtl-seq.md`. The logic library is built with `ngspice vlnggen` and a corrected copy of ngspice's Verilator shim, because the installed one loses port bits above 31 (see `doc/notes/rtl-shim.md`).
